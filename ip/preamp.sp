* kei-split comparator preamplifier

.subckt preamp VDD VSS INP INN NBIAS OUTP OUTN

* amplify the top-plate difference
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 20 um2 for 1.2 mV pair sigma, and its drain capacitance narrows the noise bandwidth
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* load to VDD
XRP VDD OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=50 ; 24 kohm, gain 9 at tt with the latch input near VDD - 0.45 V
XRN VDD OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=50

* copy the bias finger eight times for the tail
XT1 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same W and L as the bias diode, so the copy holds over corners
XT2 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT4 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT5 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT6 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT7 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT8 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clamp the output swing
* At a residue of several hundred LSB the on device of the pair fell into deep triode, and the output and
* tail then crept through the 24 kohm load for about 7 ns and pulled the top plate through the gate
* (0.13 LSB at the first decision, ss_hot). The diodes are off at balance.
XMCP OUTP OUTP OUTN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; least size, so the outputs gain no load
XMCN OUTN OUTN OUTP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* load the route to the latch
CWOUTP OUTP VSS 2f
CWOUTN OUTN VSS 2f

.ends preamp
