* two carbon-fiber electrodes on the scanned solution node

* solution node, driven through 1 kohm
rre SCAN RE 1k

* sensing electrode
rs1 RE E1 50k
cdl1 E1 WE1 {cdl}
cpad1 WE1 0 2p

* replica electrode
rs2 RE E2 50k
cdl2 E2 WE2 {cdl}
cpad2 WE2 0 2p
