prescaler bench, division by 8 across a frequency sweep

.param freq=1e9 edge=50p

vsupply vdd 0 {vdd}
vclock source 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/freq-edge} {1/freq})
rclock source clk_div 300

xdut vdd 0 clk_div div8 prescaler
cload div8 0 10f

.control
set num_threads=1

* 16 settling periods, then 96 periods that must hold exactly 12 output cycles
let f_max_mhz = 0
let f_min_mhz = 1e5
let broken = 0
foreach f 1500e6 1700e6 2000e6 2500e6 3000e6 4000e6 200e6 150e6 100e6 50e6 25e6
  if $f eq 200e6
    let broken = 0
  end
  alterparam freq = $f
  reset
  let period = 1/$f
  let tstop = 112*period
  let tstep = period/50
  tran $&tstep $&tstop 0 $&tstep
  linearize v(div8) v(vdd)
  let high = v(div8) gt mean(v(vdd))/2
  let points = length(high)
  let start = floor(points*16/112)
  let window = high[start,points-1]
  let count = length(window)
  let step = window[1,count-1] - window[0,count-2]
  let rises = mean((step+abs(step))/2)*length(step)
  let falls = mean((abs(step)-step)/2)*length(step)
  let good = 0
  if rises eq 12
    if falls eq 12
      let good = 1
    end
  end
  echo "$f Hz: $&rises rising and $&falls falling edges in 96 input periods"
  if good eq 0
    let broken = 1
  end
  if broken eq 0
    if $f ge 1500e6
      let f_max_mhz = $f/1e6
    else
      let f_min_mhz = $f/1e6
    end
  end
  destroy all
end
print f_max_mhz f_min_mhz
.endc

.end
