* conveyor DEM phases at 20 kHz, complementary, 1 ns edges through 1 kohm

vdemsrc demsrc 0 pulse(0 {vdd} 0 1n 1n {25u - 1n} 50u)
vdembsrc dembsrc 0 pulse({vdd} 0 0 1n 1n {25u - 1n} 50u)
rdem demsrc dem 1k
rdemb dembsrc demb 1k
