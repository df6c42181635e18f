* kei-split references

.subckt refs VREF VCM VSS

* decouple VREF
XCREF0 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 11 units of 1.8 pF, 20 pF in all
XCREF1 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF2 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF3 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF4 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF5 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF6 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF7 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF8 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF9 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCREF10 VREF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* divide VREF by 3/4
XRDIV0 VREF VCMTAP VSS sky130_fd_pr__res_high_po w=1 l=114 ; eight equal 37.5 kohm units for an exact ratio, 300 kohm and 4 uA in all
XRDIV1 VCMTAP VCM VSS sky130_fd_pr__res_high_po w=1 l=114
XRDIV2 VCM DIV1 VSS sky130_fd_pr__res_high_po w=1 l=114
XRDIV3 DIV1 DIV2 VSS sky130_fd_pr__res_high_po w=1 l=114
XRDIV4 DIV2 DIV3 VSS sky130_fd_pr__res_high_po w=1 l=114
XRDIV5 DIV3 DIV4 VSS sky130_fd_pr__res_high_po w=1 l=114
XRDIV6 DIV4 DIV5 VSS sky130_fd_pr__res_high_po w=1 l=114
XRDIV7 DIV5 VSS VSS sky130_fd_pr__res_high_po w=1 l=114

* decouple VCM
* The sampling units leave both top plates about 19 mV below VCM after a conversion (0.6 V x 34 fF / 1.1 pF), so 41 fC leave VCM as tracking starts and the input phase returns them about 1 ns later.
* With 20 pF the dip stays under 2 mV for that nanosecond, and VCM is back within 0.1 mV of 3/4 VREF long before the hold edge. Holding the dip itself to 0.1 mV would take about 300 pF.
XCCM0 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCM1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCM2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCM3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCM4 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCM5 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCM6 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCM7 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCM8 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCM9 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCM10 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends refs
