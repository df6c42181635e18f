* kei-split converter

.subckt kei_split VDD VDDD VSS VREF VINP VINN CLK RST_N
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID

* references and bias
Xbias VDD VSS NBIAS bias
Xrefs VREF VCM VSS refs

* clock phases and latch clock
Xclkgen VDD VSS VREF CLK READY DONE CLKB TRACK TOPSW TOPSWB INSW INSWB EN CLKL clkgen

* bootstrapped gates of the input switches
Xsampler VDD VSS INSW INSWB VINP VINN GP GN TOPSW TOPSWB VCM TOPG sampler

* split array and its drivers
Xdrivers VDD VSS EN T9 T8 T7 T6 T5 T4 T3 T2 T1 T0
+ PP9 PP8 PP7 PP6 PP5 PP4 PP3 PP2 PP1 PP0 NP9 NP8 NP7 NP6 NP5 NP4 NP3 NP2 NP1 NP0
+ PN9 PN8 PN7 PN6 PN5 PN4 PN3 PN2 PN1 PN0 NN9 NN8 NN7 NN6 NN5 NN4 NN3 NN2 NN1 NN0
+ NSP PSN PTN NTN drivers
Xdac VDD VSS VREF VCM VINP VINN TOPP TOPN TOPSW TOPSWB TOPG GP GN
+ PP9 PP8 PP7 PP6 PP5 PP4 PP3 PP2 PP1 PP0 NP9 NP8 NP7 NP6 NP5 NP4 NP3 NP2 NP1 NP0
+ PN9 PN8 PN7 PN6 PN5 PN4 PN3 PN2 PN1 PN0 NN9 NN8 NN7 NN6 NN5 NN4 NN3 NN2 NN1 NN0
+ NSP PSN PTN NTN split_dac

* comparator; a bit is kept when TOPN is above TOPP
Xpreamp VDD VSS TOPN TOPP NBIAS OUTP OUTN preamp
Xlatch VDD VSS OUTP OUTN CLKL DOUT READY latch

* SAR loop and output register, on the logic supply
Xlogic VDDD VSS RST_N CLKB TRACK READY DOUT VALID DONE
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 sar_logic

.ends kei_split
