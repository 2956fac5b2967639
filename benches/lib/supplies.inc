* supplies and bench bias sources

* supplies
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}

* bias currents into the pins, each with 100 Mohm across it
iiba AVDD IBA 1u
riba AVDD IBA 100meg
iibd DVDD IBD 1u
ribd DVDD IBD 100meg
iitest AVDD ITEST 200n
ritest AVDD ITEST 100meg
