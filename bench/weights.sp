* kei-split bit weights of the split array alone

.include ../ip/split_dac.sp

* bit k moves at ton_k and returns at toff_k; each half-step settles for 78 ns
* The smallest PMOS switches (0.5 um) need over 30 ns at ss_cold, and a weight must be read settled.
* The control section repeats these times.
.param tstart=40n
.param tbit=160n
.param thalf=80n
.param tedge=0.2n
.param tbreak=1n

* supplies through their source impedances
VSUP VDD 0 {vdd}
VREFS REFS 0 {vref}
RREFS REFS VREF 20
* VCM as the references give it: 56 kohm from the 300 kohm divider, 20 pF of decoupling
VCMS CMS 0 {0.75 * vref}
RCMS CMS VCM 56k
CCM VCM 0 20p

* inputs parked at the common mode, input switches off
VINPS INPS 0 0.6
RINP INPS VINP 100
VINNS INNS 0 0.6
RINN INNS VINN 100
VGP GPS 0 0
RGP GPS GP 50
VGN GNS 0 0
RGN GNS GN 50

* top plates reset until 20 ns, then left floating; the top-plate gate rides on VCM as the sampler lifts it
VTOPSW TOPSWS 0 pwl(0 {vdd} 20n {vdd} {20n + tedge} 0)
RTOPSW TOPSWS TOPSW 50
VTOPSWB TOPSWBS 0 pwl(0 0 20n 0 {20n + tedge} {vdd})
RTOPSWB TOPSWBS TOPSWB 50
VTOPG TOPGS 0 pwl(0 {0.75 * vref + 0.8 * vdd} 20n {0.75 * vref + 0.8 * vdd} {20n + tedge} 0)
RTOPG TOPGS TOPG 50

* sampling units and the N termination held at their conversion states
VNSP NSPS 0 {vdd}
RNSP NSPS NSP 50
VPSN PSNS 0 0
RPSN PSNS PSN 50
VNTN NTNS 0 {vdd}
RNTN NTNS NTN 50
VPTN PTNS 0 {vdd}
RPTN PTNS PTN 50

* step one bit at a time, break before make
* P side: ground to VREF (NP falls, then PP falls); N side: VREF to ground (PN rises, then NN rises)
.subckt bitdrive PP NP PN NN params: ton=0 toff=0
.param t1={ton}
.param t2={ton + tbreak}
.param t3={toff}
.param t4={toff + tbreak}
VPP PPS 0 pwl(0 {vdd} {t2} {vdd} {t2 + tedge} 0 {t3} 0 {t3 + tedge} {vdd})
RPP PPS PP 50
VNP NPS 0 pwl(0 {vdd} {t1} {vdd} {t1 + tedge} 0 {t4} 0 {t4 + tedge} {vdd})
RNP NPS NP 50
VPN PNS 0 pwl(0 0 {t1} 0 {t1 + tedge} {vdd} {t4} {vdd} {t4 + tedge} 0)
RPN PNS PN 50
VNN NNS 0 pwl(0 0 {t2} 0 {t2 + tedge} {vdd} {t3} {vdd} {t3 + tedge} 0)
RNN NNS NN 50
.ends bitdrive

Xbit9 PP9 NP9 PN9 NN9 bitdrive ton={tstart + 0 * tbit} toff={tstart + 0 * tbit + thalf}
Xbit8 PP8 NP8 PN8 NN8 bitdrive ton={tstart + 1 * tbit} toff={tstart + 1 * tbit + thalf}
Xbit7 PP7 NP7 PN7 NN7 bitdrive ton={tstart + 2 * tbit} toff={tstart + 2 * tbit + thalf}
Xbit6 PP6 NP6 PN6 NN6 bitdrive ton={tstart + 3 * tbit} toff={tstart + 3 * tbit + thalf}
Xbit5 PP5 NP5 PN5 NN5 bitdrive ton={tstart + 4 * tbit} toff={tstart + 4 * tbit + thalf}
Xbit4 PP4 NP4 PN4 NN4 bitdrive ton={tstart + 5 * tbit} toff={tstart + 5 * tbit + thalf}
Xbit3 PP3 NP3 PN3 NN3 bitdrive ton={tstart + 6 * tbit} toff={tstart + 6 * tbit + thalf}
Xbit2 PP2 NP2 PN2 NN2 bitdrive ton={tstart + 7 * tbit} toff={tstart + 7 * tbit + thalf}
Xbit1 PP1 NP1 PN1 NN1 bitdrive ton={tstart + 8 * tbit} toff={tstart + 8 * tbit + thalf}
Xbit0 PP0 NP0 PN0 NN0 bitdrive ton={tstart + 9 * tbit} toff={tstart + 9 * tbit + thalf}

Xdac VDD 0 VREF VCM VINP VINN TOPP TOPN TOPSW TOPSWB TOPG GP GN
+ PP9 PP8 PP7 PP6 PP5 PP4 PP3 PP2 PP1 PP0 NP9 NP8 NP7 NP6 NP5 NP4 NP3 NP2 NP1 NP0
+ PN9 PN8 PN7 PN6 PN5 PN4 PN3 PN2 PN1 PN0 NN9 NN8 NN7 NN6 NN5 NN4 NN3 NN2 NN1 NN0
+ NSP PSN PTN NTN split_dac

* preamplifier input gate on each top plate
* The gate charge is shared with the array on every step, so it sets the step size that the model takes.
CGP TOPP 0 60f
CGN TOPN 0 60f

.options klu

.control
set num_threads=1
save v(topp) v(topn)
tran 0.05n 1650n
let vd = v(topp) - v(topn)

* read each bit's differential step, against the mean of the levels before and after it
* The level 18 ns before each reading shows how far the step had still to settle.
echo "# bit step_mv" > steps.txt
let settle_uv = 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  let ton = 40n + (9 - $bit) * 160n
  let t_before = ton - 2n
  let t_early = ton + 60n
  let t_on = ton + 78n
  let t_after = ton + 158n
  let before = 1e30
  let early = 1e30
  let high = 1e30
  let after = 1e30
  meas tran before find vd at=$&t_before
  meas tran early find vd at=$&t_early
  meas tran high find vd at=$&t_on
  meas tran after find vd at=$&t_after
  if before > 1e29 | early > 1e29 | high > 1e29 | after > 1e29
    echo "weights: a level of bit $bit was not measured"
    quit 1
  end
  let step_mv = (high - (before + after) / 2) * 1000
  let late_uv = abs(high - early) * 1e6
  if late_uv > settle_uv
    let settle_uv = late_uv
  end
  echo "step_$bit = $&step_mv"
  echo "$bit $&step_mv" >> steps.txt
end
echo "settle_uv = $&settle_uv"

* record the run time for the CI log
rusage totalcputime
.endc

.end
