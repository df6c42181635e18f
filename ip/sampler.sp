* kei-split bootstrapped input sampler

.subckt sampler VDD VSS INSW INSWB VINP VINN GP GN TOPSW TOPSWB VCM TOPG

* Each side is an Abo and Gray bootstrapped switch with a PMOS charge device, and no device sees more
* than VDD. BOOST and the gate ride on the input while tracking, the PMOS wells sit on BOOST, LINK
* follows BASE and XMSH takes the part of the gate above VDD. BASE must fall first and slowly at the hold
* edge, so that the gate follows BOOST through XMLK, and the gate is grounded only once BASE is low.
* XMFT and XMFS tie BASE to the input while INSW is high, so that BASE stays above ground when XMGS
* releases it.

* delay the hold phase
XMD1N HOLDEARLY INSW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD1P HOLDEARLY INSW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRD HOLDEARLY HOLDSLOW VSS sky130_fd_pr__res_high_po w=0.35 l=15 ; 15 kohm with 300 fF, about 3 ns at tt, while BASE falls
XCD HOLDSLOW VSS sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
XMD2N TRACKLATE HOLDSLOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMD2P TRACKLATE HOLDSLOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD3N HOLDLATE TRACKLATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD3P HOLDLATE TRACKLATE VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30 ; holds HOLDLATE at VDD against the kick from SINK at the start of tracking

* P side

* pull the gate down late, and release it at once when tracking starts
XMSNAP SINKMP INSWB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 ; INSWB at the bottom, so SINKMP never floats below ground
XMSNBP SINKP HOLDLATE SINKMP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMSPAP SINKP INSWB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 ; holds SINKP at VDD while the rising gate lifts it through XMSHP
XMSPBP SINKP HOLDLATE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMSHP GP VDD SINKP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 ; gate at VDD, so its Vds stays within VDD while the gate is lifted

* charge the boost capacitor while holding
XCBP BOOSTP BASEP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 400 fF against about 100 fF of gate, wire and wells, so the gate rides about 0.8 VDD above the input
XMCHP BOOSTP GP VDD BOOSTP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 ; well on BOOSTP, which stays above VDD while tracking
XMGWP BASEP HOLDEARLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, so the gate can follow BOOSTP down through XMLKP
XMGSP BASEP HOLDLATE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58 ; wide, because the gate charging current at the start of tracking returns through it and pulls BASEP below ground

* put the capacitor between the input and the gate, with a stronger tie while INSW is high
XMFOP VINP GP BASEP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long, so that XMGWP wins at the hold edge
XMFTP VINP GP TIEP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 ; ties BASEP to the input while tracking, so the release of XMGSP does not kick it below ground
XMFSP TIEP INSW BASEP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 ; opens with INSW at the hold edge, before XMGWP pulls BASEP down
XMLKP GP LINKP BOOSTP BOOSTP sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 ; small, because its current at the start of tracking dips BASEP through XMGSP
XMLNP LINKP INSW BASEP VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMLFP LINKP GP BOOSTP BOOSTP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; holds LINKP at BOOSTP against the kick from INSW through XMLNP

* estimate the well and plate loads
CWBOOSTP BOOSTP VSS 10f
CWBASEP BASEP VSS 8f

* N side

* pull the gate down late
XMSNAN SINKMN INSWB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58
XMSNBN SINKN HOLDLATE SINKMN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMSPAN SINKN INSWB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMSPBN SINKN HOLDLATE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMSHN GN VDD SINKN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* charge the boost capacitor while holding
XCBN BOOSTN BASEN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XMCHN BOOSTN GN VDD BOOSTN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMGWN BASEN HOLDEARLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGSN BASEN HOLDLATE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58

* put the capacitor between the input and the gate, with a stronger tie while INSW is high
XMFON VINN GN BASEN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFTN VINN GN TIEN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMFSN TIEN INSW BASEN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMLKN GN LINKN BOOSTN BOOSTN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMLNN LINKN INSW BASEN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMLFN LINKN GN BOOSTN BOOSTN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* estimate the well and plate loads
CWBOOSTN BOOSTN VSS 10f
CWBASEN BASEN VSS 8f

* Top-plate gate

* The top-plate switches of both sides share one bootstrapped gate on VCM, the same circuit as the input
* sides with VCM as its input and the earlier top-plate phase as its clock. At the hold edge its delay is
* two inverters and no RC, so the top plates open before GP and GN start to fall. XMGST pulls BASET down
* through 8 um against the sink's 2 um, so BOOSTT is near VDD before TOPG is low.

* delay the start of tracking only
* HOLDLATET rises two inverters after the hold edge, so that TOPG falls early, but falls about 3 ns into
* tracking, so that XMGST holds BASET while TOPG charges from the boost capacitor. A release within the
* inverter delay let BASET dip 0.25 V below ground and put 2.23 V across XMFST at ff_hot.
XMD2NT TRACKLATET TOPSWB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58 ; discharges XCDT in about 0.2 ns
XMD2PT TRACKUPT TOPSWB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRDT TRACKUPT TRACKLATET VSS sky130_fd_pr__res_high_po w=0.35 l=30 ; 30 kohm with 100 fF, about 3 ns on the rise alone
XCDT TRACKLATET VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XMD3NT HOLDLATET TRACKLATET VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMD3PT HOLDLATET TRACKLATET VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.974 as=0.974 pd=7.30 ps=7.30

* pull the gate down late, and release it at once when tracking starts
XMSNAT SINKMT TOPSWB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.160 as=1.160 pd=8.58 ps=8.58
XMSNBT SINKT HOLDLATET SINKMT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMSPAT SINKT TOPSWB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMSPBT SINKT HOLDLATET VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMSHT TOPG VDD SINKT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.58 ps=4.58

* charge the boost capacitor while holding
XCBT BOOSTT BASET sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XMCHT BOOSTT TOPG VDD BOOSTT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMGST BASET HOLDLATET VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.320 as=2.320 pd=16.58 ps=16.58 ; the only pull-down of BASET, because one on TOPSWB pulled LINKT down with it before TOPSW fell and put 2.20 V across XMLKT at ff_hot

* put the capacitor between VCM and the gate while tracking
* No long tie like XMFO is needed, because VCM does not move, and its gate would load TOPG and VCM.
XMFTT VCM TOPG TIET VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMFST TIET TRACKLATET BASET VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58 ; on only once XMGST lets go, because VCM would feed XMGST through it for 3 ns and drop 30 mV
XMLKT TOPG LINKT BOOSTT BOOSTT sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMLNT LINKT TOPSW BASET VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.290 as=0.290 pd=2.58 ps=2.58
XMLFT LINKT TOPG BOOSTT BOOSTT sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* estimate the well and plate loads
CWBOOSTT BOOSTT VSS 10f
CWBASET BASET VSS 8f
.ends sampler
