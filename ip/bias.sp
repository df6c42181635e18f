* kei-split constant-gm bias

.subckt bias VDD VSS NBIAS

* mirror the core current
XMP1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long for a 1:1 copy, wide for headroom at 1.62 V and -40 C
XMP2 NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* compare one finger with four
XMN1 NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the preamplifier tail copies this finger, 5 uA at tt
XMN2A PBIAS NBIAS SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2B PBIAS NBIAS SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2C PBIAS NBIAS SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2D PBIAS NBIAS SRC VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* degenerate the four
XRS SRC VSS VSS sky130_fd_pr__res_high_po w=1 l=43 ; 14.4 kohm at tt gives 5 uA, and gm of XMN1 stays near 0.9/R at every corner

* start from the zero state
* Three L=8 devices in series stand in for one long pull-up, because an L=20 device trips the model's Pclm check at ss.
XMPUA PULL1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 0.25 to 0.8 uA over the corners
XMPUB PULL2 VSS PULL1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPUC START VSS PULL2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNK START NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sinks 5 uA against the pull-up, so START drops to about 10 mV once the core runs
* Pull PBIAS to VSS, not to NBIAS: at ss_cold PBIAS sits below NBIAS, and a device between the two held the core at 0.2 uA.
XMS PBIAS START VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* decouple NBIAS
XCN NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF against the tail drain's swing coupling back through 8 fingers of Cgd
CWNBIAS NBIAS VSS 10f ; route to the preamplifier

.ends bias
