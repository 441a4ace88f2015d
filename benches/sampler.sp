heartbeat-ilpll sampler: offset trim with shorted inputs, then flip timing against a ring-like input

.param swing=0.8 fring=600meg tedge=3n
.param skew=0 pol=1 code=32 shorted=0
.param tclock={tedge + 20p}
.param tcross={tclock + skew}

Vsupply vdd 0 {vdd}

* ring pair, inp rising through inn at tcross when pol = 1
Vringp ringp 0 SIN({swing/2} {pol*swing/2} {fring} 0 0 {-360*fring*tcross})
Vringn ringn 0 SIN({swing/2} {-pol*swing/2} {fring} 0 0 {-360*fring*tcross})
Rringp ringp inp 1k
Rringn ringn inn 1k

* reference clock, 50 MHz
Vclock clk 0 PULSE(0 {vdd} {tedge} 40p 40p {10n - 40p} 20n)

* static controls through the logic's drive
Vshort shortsrc 0 {shorted*vdd}
Rshort shortsrc short 2k
Vtrim5 trimsrc5 0 {vdd*floor(code/32)}
Vtrim4 trimsrc4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vtrim3 trimsrc3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vtrim2 trimsrc2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vtrim1 trimsrc1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vtrim0 trimsrc0 0 {vdd*(code - 2*floor(code/2))}
Rtrim5 trimsrc5 trim[5] 2k
Rtrim4 trimsrc4 trim[4] 2k
Rtrim3 trimsrc3 trim[3] 2k
Rtrim2 trimsrc2 trim[2] 2k
Rtrim1 trimsrc1 trim[1] 2k
Rtrim0 trimsrc0 trim[0] 2k

Xdut vdd 0 inp inn clk short trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] early sampler
Xload early 0 cparasitic c=10f

.control
set num_threads=1

* trim search, msb first
alterparam shorted=1
set code = 0
foreach weight 32 16 8 4 2 1
  let trial = $code + $weight
  set trialcode = "$&trial"
  alterparam code = $trialcode
  reset
  tran 10p 6n
  let decided = v(early)[length(v(early)) - 1] gt 0.5*v(vdd)[0]
  if decided eq 0
    set code = "$trialcode"
  end
  destroy all
end
alterparam shorted=0

* flip search, inp rising and falling, at mid code, at the trim and four codes away
* a voltage offset moves the two flips apart, while the sampling delay moves them together
if $code le 59
  let stepped = $code + 4
else
  let stepped = $code - 4
end
set steppedcode = "$&stepped"
set lowest = -200e-12
set highest = 300e-12
set failed = 0
foreach case 1 2 3 4 5 6
  if $case le 2
    alterparam code = 32
  end
  if $case eq 3 or $case eq 4
    alterparam code = $code
  end
  if $case ge 5
    alterparam code = $steppedcode
  end
  if $case eq 1 or $case eq 3 or $case eq 5
    alterparam pol = 1
    set direction = 1
  else
    alterparam pol = -1
    set direction = 0
  end
  set low = $lowest
  set high = $highest
  repeat 13
    let middle = ($low + $high)/2
    set skewvalue = "$&middle"
    alterparam skew = $skewvalue
    reset
    tran 10p 6n
    let decided = v(early)[length(v(early)) - 1] gt 0.5*v(vdd)[0]
    if decided eq $direction
      set low = "$&middle"
    else
      set high = "$&middle"
    end
    destroy all
  end
  let flip = 1e12*($low + $high)/2
  let margin = min(abs(1e12*$lowest - flip), abs(1e12*$highest - flip))
  if margin lt 1
    set failed = 1
  end
  set flip$case = "$&flip"
end

* hold check, a decision either side of the trimmed flip kept through reset up to the next edge
alterparam code = $code
alterparam pol = 1
set hold_errors = 0
foreach side -3 3
  let early_skew = ($flip3 + $side)*1e-12
  set skewvalue = "$&early_skew"
  alterparam skew = $skewvalue
  reset
  tran 10p 22.9n
  let expected = $side lt 0
  let after_decision = v(early)[length(v(early)) - 1] gt 0.5*v(vdd)[0]
  meas tran level_early find v(early) at=5n
  let at_decision = level_early gt 0.5*v(vdd)[0]
  let wrong = (after_decision ne expected) + (at_decision ne expected)
  let errors_so_far = $hold_errors + wrong
  set hold_errors = "$&errors_so_far"
  destroy all
end

* results
let raw = abs(($flip1) - ($flip2))/2
let trimmed_signed = (($flip3) - ($flip4))/2
let stepped_signed = (($flip5) - ($flip6))/2
let trimmed = abs(trimmed_signed)
let step = abs(stepped_signed - trimmed_signed)/4
let delay = (($flip3) + ($flip4))/2
echo "trim_code = $code"
echo "flip_rise_raw_ps = $flip1"
echo "flip_fall_raw_ps = $flip2"
echo "flip_rise_trimmed_ps = $flip3"
echo "flip_fall_trimmed_ps = $flip4"
echo "hold_errors = $hold_errors"
if $failed eq 0
  echo "offset_raw_ps = $&raw"
  echo "offset_trimmed_ps = $&trimmed"
  echo "trim_step_ps = $&step"
  echo "sampling_delay_ps = $&delay"
else
  echo "offset_raw_ps = failed"
  echo "offset_trimmed_ps = failed"
  echo "trim_step_ps = failed"
  echo "sampling_delay_ps = failed"
end
.endc

.end
