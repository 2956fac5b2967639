* whole macro with its clock buffer, test inputs and bitstream load
* The deck drives clksrc.

* clock through a kit buffer
xclkbuf clksrc 0 0 DVDD DVDD CLK sky130_fd_sc_hd__buf_2

* test inputs held low through their source impedance
rtdiff TEST_DIFF 0 1k
rtcm TEST_CM 0 1k
rtcmr TEST_CMR 0 1k

xdut AVDD DVDD 0 WE1 WE2 VREF IBA IBD ITEST TEST_DIFF TEST_CM TEST_CMR CLK BS sopfscvfront

* next stage on the bitstream
xbsload BS 0 0 DVDD DVDD bsload sky130_fd_sc_hd__buf_1
