* kei-split near-Nyquist sine on the whole converter

.include converter.inc

* simulator step
.param step = 1n
.csparam step = {step}

* 31 cycles in 64 conversions at -0.5 dBFS, 1.1328 V differential peak
.param cycles = 31
.param points = 64
.param amplitude = 0.5664
.param frequency = {cycles * 1e6 / points}
.csparam cycles = {cycles}
.csparam points = {points}

* Convert from conversion 'first' for 'conversions' conversions. The sine is shifted so that every conversion
* sees the input of the same index in the whole record, which lets a window be rerun on its own.
.param first = 0
.param conversions = 64
.param phase = 30
.csparam first = {first}
.csparam conversions = {conversions}

* clock high while VCM settles, first hold edge at 12.5 us, then 1 MHz with 1 ns edges
VCLKA CLKA 0 pwl(0 0 1.2u 0 1.201u {vdd} 12.5u {vdd} 12.501u 0)
VCLKS CLKS CLKA pulse(0 {vdd} 13u 1n 1n 499n 1u)

* differential sine at 0.6 V common mode, phase in degrees at the first hold edge of the record
.param start_phase = {phase + 360 * frequency * (first * 1u - 12.5u)}
VINPS INPS 0 sin(0.6 {amplitude} {frequency} 0 0 {start_phase})
VINNS INNS 0 sin(0.6 {-amplitude} {frequency} 0 0 {start_phase})

.options klu method=gear

.control
set num_threads=1
save v(halfvdd) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(valid)
let stop = 13.2u + (conversions - 1) * 1u
tran $&step $&stop
rusage totalcputime

* read each code and VALID 100 ns after the clock rise that ends its conversion
let half = v(halfvdd)[0]
let invalid = 0
echo "# sine codes: conversion, code, valid" > codes.txt
echo "cycles $&cycles" >> codes.txt
echo "points $&points" >> codes.txt
let k = 0
while k lt conversions
  let tread = 13.1u + k * 1u
  let code = 0
  let bit = 0
  while bit lt 10
    let level = -1
    meas tran level find v(code$&bit) at=$&tread
    if level lt -0.5
      echo "bit $&bit of conversion $&k was not read"
      quit 1
    end
    let code = code + (level gt half) * 2^bit
    let bit = bit + 1
  end
  let flag = -1
  meas tran flag find v(valid) at=$&tread
  if flag lt -0.5
    echo "VALID of conversion $&k was not read"
    quit 1
  end
  let good = flag gt half
  let invalid = invalid + 1 - good
  let index = first + k
  echo "code $&index $&code $&good" >> codes.txt
  let k = k + 1
end
echo "end" >> codes.txt
echo "sine_invalid_codes = $&invalid"
.endc

.end
