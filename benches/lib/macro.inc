* whole macro with its clock buffer, sequencer inputs and output loads
* The deck drives clksrc, rstsrc and startsrc.

* clock through a kit buffer
xclkbuf clksrc 0 0 DVDD DVDD CLK sky130_fd_sc_hd__buf_2

* sequencer inputs through their source impedance
rrstn rstsrc RST_N 1k
rstart startsrc START 1k

xdut AVDD DVDD 0 WE1 WE2 VREF IBA IBD ITEST RST_N START CLK BS DONE PASS sopfscvfront

* next stage on the bitstream and on the sequencer's outputs
xbsload BS 0 0 DVDD DVDD bsload sky130_fd_sc_hd__buf_1
xdoneload DONE 0 0 DVDD DVDD doneload sky130_fd_sc_hd__buf_1
xpassload PASS 0 0 DVDD DVDD passload sky130_fd_sc_hd__buf_1
