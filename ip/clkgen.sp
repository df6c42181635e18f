* kei-split clock generator

.subckt clkgen VDD VSS VREF CLK READY DONE CLKB TRACK TOPSW TOPSWB INSW INSWB EN CLKL

* buffer the input clock, held high through a refresh
* CLKB = CLK or BUSY, so a hold edge that falls during a refresh waits until the plates have settled again.
XMB1NA CK0 CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB1NB CK0 BUSY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB1PA CKM CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; twice the inverter's width, so the hold edge is as fast
XMB1PB CK0 BUSY CKM VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMB2N CLKB CK0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 ; drives the phases and the logic's clock input
XMB2P CLKB CK0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62

* top-plate phase, the first to open at the hold edge or at a refresh
XMT1NA TOPSWB CLKB TSM VSS sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 ; two in series as strong as the former 2.52 um inverter
XMT1NB TSM REFB VSS VSS sky130_fd_pr__nfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66
XMT1PA TOPSWB CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 ; the top-plate gate's pull-downs, the LSB reset and the TOPSW inverter
XMT1PB TOPSWB REFB VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMT2N TOPSW TOPSWB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10
XMT2P TOPSW TOPSWB VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62

* delay the clock for the input phase
XMD1NA CD1 CLKB DM1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD1NB DM1 REFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD1PA CD1 CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD1PB CD1 REFB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCD1 CD1 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; about 0.4 ns a stage between the top-plate and input phases
XMD2N CD2 CD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD2P CD2 CD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCD2 CD2 VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMD3N CDB CD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD3P CDB CD2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* input phase: INSW = delayed clock and not EN
XMI1NA INS0 CDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI1NB INS0 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI1PA INS1 CDB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMI1PB INS0 EN INS1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMI2N INSWB INS0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; the sampler's gate pull-downs and its wire
XMI2P INSWB INS0 VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30
XMI3N INSW INSWB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.10 ps=3.10 ; the sampler's link switches and delay chain
XMI3P INSW INSWB VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62

* EN waits for the bootstrapped gates, which fall about 5 ns after INSW at tt behind the sampler's own
* 15 kohm and 300 fF delay. The same resistor and capacitor at a little over twice the time constant track
* it over corners.
XMI4N INSD0 INSWB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI4P INSD0 INSWB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRI INSD0 INSDR VSS sky130_fd_pr__res_high_po w=0.35 l=32 ; 32 kohm keeps the gates off 1 ns before EN at ss_hot behind the slower INSW edges
XCI INSDR VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XMI5N INSDB INSDR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI5P INSDB INSDR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMI6N INSD INSDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI6P INSD INSDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* driver enable: EN = not clock and not delayed input phase, so it falls at once on the rising clock
XME1NA EN0 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XME1NB EN0 INSD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XME1PA EN1 CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XME1PB EN0 INSD EN1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XME2N ENB EN0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XME2P ENB EN0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XME3N EN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; about 30 driver gates on the switch row
XME3P EN ENB VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30

* loop reset: TRACK rises about 4 ns after the clock, so the output register takes the code first
XMR1N RD0 CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR1P RD0 CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRR RD0 RD1 VSS sky130_fd_pr__res_high_po w=0.35 l=30 ; 30 kohm with 200 fF
XCR RD1 VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XMR2N RD2 RD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR2P RD2 RD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMR3NA TRB CLKB TR1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMR3NB TR1 RD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMR3PA TRB CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMR3PB TRB RD2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMR4N TRACK TRB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR4P TRACK TRB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* stretch READY so that the timers are fully discharged before they restart
XMS1N RS1 READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS1P RS1 READY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMS2N RS2 RS1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long channel delays the falling edge
XMS2P RS2 RS1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMS4NA RSB READY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS4NB RSB RS2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMS4PA RS4 READY VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMS4PB RSB RS2 RS4 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* arm the timers: ARM = EN and not stretched READY and not DONE
XMA0N ENL EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMA0P ENL EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA1N RSS RSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMA1P RSS RSB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA2NA ARM ENL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMA2NB ARM RSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMA2NC ARM DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMA2PA ARM1 ENL VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMA2PB ARM2 RSS ARM1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMA2PC ARM DONE ARM2 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62 ps=5.62
XMA3N ARMB ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMA3P ARMB ARM VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* RC timer, the floor of the settling delay and of the READY period at fast corners
XMC1P TRC0 ARMB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; no static current while disarmed
XRC TRC0 TRC VSS sky130_fd_pr__res_high_po w=0.35 l=66 ; 66 kohm with 300 fF, 14 ns to VDD/2 at tt
XCC TRC VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XMC2N TRC ARMB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; empties 300 fF within the stretched READY
XMC3N RCB TRC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMC3P RCB TRC VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMC4N RCD RCB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMC4P RCD RCB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* drive the replicas like a bit driver
XMP1N RDB ARM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1P RDB ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2N RDR RDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP2P RDR RDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ground switch replica: discharges 4 units from VREF, 9 time constants of the MSB ground switch to the low threshold
XMN1P RN ARM VREF VREF sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; precharge while disarmed
XMN2N RN RDR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; W/L 1/19 of the 1 um P-side ground switch of bit 9
XCN0 RN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN1 RN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN2 RN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCN3 RN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMN3N RND RN VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 ; low threshold, trips near 0.5 V
XMN3P RND RN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, so the 1.2 V precharge draws little current

* VREF switch replica: charges 3 units from ground through a scaled PMOS with its well at VREF
XMQ1N RP ARMB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; discharge while disarmed
XMQ2P RP RDB VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/16 of the 16 um VREF switch of bit 9
XCQ0 RP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCQ1 RP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCQ2 RP VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XMQ3N RPB RP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ3P RPB RP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMQ4N RPD RPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMQ4P RPD RPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* latch clock: the later of the timers, while armed
XML1NA LK0 ARM LK1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XML1NB LK1 RCD LK2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XML1NC LK2 RND LK3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XML1ND LK3 RPD VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XML1PA LK0 ARM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XML1PB LK0 RCD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XML1PC LK0 RND VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XML1PD LK0 RPD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XML2N CLKL LK0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; latch clock and precharge gates
XML2P CLKL LK0 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* Tracking refresh

* Each bootstrapped gate leaks back toward VDD while tracking, within microseconds at 125 C and fast
* process. After about a microsecond of tracking, and then about once a microsecond, REF holds the sampler alone
* for 35 to 61 ns, which recharges each boost capacitor to exactly its start-of-tracking level, and lets it
* track again. BUSY rises first and falls 110 to 220 ns after REF ends, and it holds CLKB high, so the loop,
* the drivers and EN never see a refresh. At 1 MS/s the 500 ns tracking phase ends before the first refresh.

* enable the ramp from CLK itself, before BUSY joins it
* Enabling it from CLKB, which BUSY holds high, gave the clock generator a second DC state with CLK low, in
* which BUSY held CLKB high and EN low, and operating points of the leak bench landed on it.
XMK1N CKN CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMK1P CKN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* charge the ramp while tracking
XMRC RAMPS CKN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; off while converting, so the ramp draws nothing then
* The ramp resistor is written as the eight segments of its serpentine, because one 2400 um instance
* stopped the operating point from converging at ff, -40 C with the clock low.
XRRAMP0 RAMPS RAMPR1 VSS sky130_fd_pr__res_high_po w=0.35 l=300 ; 2.3 Mohm in all with 1 pF, about 1.3 us to the trip point at tt and 0.9 us at low passives
XRRAMP1 RAMPR1 RAMPR2 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRRAMP2 RAMPR2 RAMPR3 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRRAMP3 RAMPR3 RAMPR4 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRRAMP4 RAMPR4 RAMPR5 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRRAMP5 RAMPR5 RAMPR6 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRRAMP6 RAMPR6 RAMPR7 VSS sky130_fd_pr__res_high_po w=0.35 l=300
XRRAMP7 RAMPR7 RAMP VSS sky130_fd_pr__res_high_po w=0.35 l=300
XCRAMP RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XMRE RAMP CKN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; empty while converting
XMRD RAMP DREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 ; empties 1 pF in a few ns at the end of a refresh

* detect the trip point
XMW1N RTB RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, so the crowbar current on the slow ramp stays near 0.5 uA
XMW1P RTB RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMW2N RT RTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMW2P RT RTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMW3N RTS RT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMW3P RTS RT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* stretch BUSY past the refresh
* XMBXC lets BUSY rise only while CLK is high. The ramp takes a few nanoseconds to empty after CLK falls at
* ss, -40 C, and a trip in that time started a refresh after the hold edge and cost the conversion two
* decisions (timing bench, ss_cold).
XMBXC BXM CKN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMBX BX RTS BXM VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XRBX BX VSS VSS sky130_fd_pr__res_high_po w=0.35 l=500 ; 490 kohm with 300 fF, about 160 ns of settling after REF at tt
XCBX BX VSS sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
XMB2NX BXB BX VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB2PX BXB BX VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB3NX BUSY BXB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB3PX BUSY BXB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* REF only while BUSY is already high
* BUSY leads REF by a gate, so a clock edge that races a refresh meets CLKB already held high.
XMF1NA REFB RT RFM VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMF1NB RFM BUSY VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMF1PA REFB RT VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMF1PB REFB BUSY VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* end the refresh after about 40 ns
XMG1N DR0 RT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG1P DR0 RT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRG DR0 DR1 VSS sky130_fd_pr__res_high_po w=0.35 l=200 ; 200 kohm with 300 fF, long enough for the boost capacitors to recharge at ss, -40 C
XCG DR1 VSS sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2
XMG2N DREF DR1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMG2P DREF DR1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* estimated wire loads
CWTOPSW TOPSW VSS 15f
CWTOPSWB TOPSWB VSS 15f
CWINSW INSW VSS 20f
XCINSW INSW VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; slows INSW, whose rise kicks HOLDEARLY past VDD and sets the gate charging current
CWINSWB INSWB VSS 20f
XCINSWB INSWB VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 ; slows INSWB, whose edges kick INSW and the sampler's sinks past the rails
CWCLKL CLKL VSS 5f

.ends clkgen
