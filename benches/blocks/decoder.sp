Decoder sequencing and powered-down current, loaded by mux4
.option method=gear reltol=1e-4 klu

* SUPPLIES
* The decoder has a supply source of its own so that its share of the current is read alone.
Vdd vdd 0 {vdd}
Vdd_decoder vdd_decoder 0 {vdd}
Vcontrol control 0 {vctl}

* CONTROL PINS
Ven en_drive 0 PWL(0 0 1u 0 1.005u {vctl} 2.6u {vctl} 2.605u 0 3u 0 3.005u {vctl} 3.4u {vctl} 3.405u 0)
Vsel0 sel0_drive 0 PWL(0 {vctl} 1.2u {vctl} 1.205u 0 1.4u 0 1.405u {vctl} 1.6u {vctl} 1.605u 0
+ 1.8u 0 1.805u {vctl} 2.4u {vctl} 2.405u 0)
Vsel1 sel1_drive 0 PWL(0 {vctl} 1.4u {vctl} 1.405u 0 1.8u 0 1.805u {vctl} 2.2u {vctl} 2.205u 0
+ 2.4u 0 2.405u {vctl} 2.8u {vctl} 2.805u 0)
Vmode mode_drive 0 PWL(0 {vctl} 2u {vctl} 2.005u 0 3.2u 0 3.205u {vctl})
Ren en_drive en 100
Rsel0 sel0_drive sel0 100
Rsel1 sel1_drive sel1 100
Rmode mode_drive mode 100

* ANALOG INPUTS
Vin0 in0_drive 0 0.3
Vin1 in1_drive 0 0.7
Vin2 in2_drive 0 1.1
Vin3 in3_drive 0 1.5
Rin0 in0_drive in0 1k
Rin1 in1_drive in1 1k
Rin2 in2_drive in2 1k
Rin3 in3_drive in3 1k

* CIRCUIT
.include cells/decoder.spice
.include cells/mux4.spice
Xdecoder sel0 sel1 en mode s0 s0b s1 s1b s2 s2b s3 s3b park on onb fast fastb vdd_decoder 0 decoder
Xmux in0 in1 in2 in3 s0 s0b s1 s1b s2 s2b s3 s3b park muxout vdd 0 mux4
Xload_muxout muxout 0 cparasitic c=100f  $ amplifier input gate and wire
Xload_on on 0 cparasitic c=100f  $ bias switch gates
Xload_onb onb 0 cparasitic c=100f  $ bias switch gates
Xload_fast fast 0 cparasitic c=100f  $ bias switch gates
Xload_fastb fastb 0 cparasitic c=100f  $ bias switch gates

.control
set num_threads=1
save s0 s0b s1 s1b s2 s2b s3 s3b park on onb fast fastb en control vdd_decoder vdd_decoder#branch
+ xdecoder.request0 xdecoder.request1 xdecoder.request2 xdecoder.request3
tran 10p 3.6u 0 0.2n
linearize
let step = 10p
let half = mean(v(vdd_decoder))/2
let high = 1.8*half
let low = 0.2*half
let control_half = mean(v(control))/2

* CONDUCTING ELEMENTS
* A gate conducts while s_k is above or s_kb below vdd/2, and park while it is above vdd/2.
let conducting0 = (v(s0) gt half) or (v(s0b) lt half)
let conducting1 = (v(s1) gt half) or (v(s1b) lt half)
let conducting2 = (v(s2) gt half) or (v(s2b) lt half)
let conducting3 = (v(s3) gt half) or (v(s3b) lt half)
let conducting = conducting0 + conducting1 + conducting2 + conducting3 + (v(park) gt half)
let points = length(conducting)
let several = conducting gt 1.5
let overlaps = several[0] + mean(several[1,points-1] gt several[0,points-2])*(points-1)

* BREAK-BEFORE-MAKE GAPS
* Every event below must leave exactly one stretch with nothing conducting. A window with none
* gives a gap of zero, and a window with more counts as a glitch.
compose event_time values 1.0e-6 1.2e-6 1.4e-6 1.6e-6 1.8e-6 2.2e-6 2.4e-6 2.6e-6 3.0e-6 3.4e-6
let none = conducting lt 0.5
let bbm_gap = 1
let glitches = 0
let i = 0
while i < length(event_time)
  let first = floor(event_time[i]/step)
  let last = floor((event_time[i] + 190n)/step)
  let window = none[first,last]
  let size = length(window)
  let stretches = window[0] + mean(window[1,size-1] gt window[0,size-2])*(size-1)
  let gap = mean(window)*size*step
  if stretches = 0
    let gap = 0
  end
  if stretches > 1
    let glitches = glitches + stretches - 1
  end
  if gap < bbm_gap
    let bbm_gap = gap
  end
  let i = i + 1
end
let bbm_gap_ns = bbm_gap*1e9

* SKEW, HOLD AND TURN-OFF EDGES
* Channel 4 stands for park. A request line that is low both before and after an event and
* still goes high in it carries a decode glitch, whose width is the skew that the hold must
* swallow. The hold runs from the new request's rise to its gate's rise, and the turn-off edge
* of the old gate is its s_k fall and s_kb rise from 10 to 90% of vdd.
compose event_before values 4 3 2 1 0 3 1 2 4 0
compose event_after values 3 2 1 0 3 1 2 4 0 4
let skew = 0
let hold = 1
let off_edge = 1
let i = 0
while i < length(event_time)
  let first = floor(event_time[i]/step)
  let last = floor((event_time[i] + 190n)/step)
  let size = last - first + 1
  foreach k 0 1 2 3
    let other = (event_before[i] ne $k) and (event_after[i] ne $k)
    let glitch = other*mean(v(xdecoder.request$k)[first,last] gt half)*size*step
    if glitch > skew
      let skew = glitch
    end
    if event_after[i] eq $k
      let delay = (mean(v(xdecoder.request$k)[first,last] gt half) - mean(v(s$k)[first,last] gt half))*size*step
      if delay < hold
        let hold = delay
      end
    end
    if event_before[i] eq $k
      let fall = mean((v(s$k)[first,last] gt low) and (v(s$k)[first,last] lt high))*size*step
      let rise = mean((v(s{$k}b)[first,last] gt low) and (v(s{$k}b)[first,last] lt high))*size*step
      if fall < off_edge
        let off_edge = fall
      end
      if rise < off_edge
        let off_edge = rise
      end
    end
  end
  let i = i + 1
end
let skew_ns = skew*1e9
let hold_ns = hold*1e9
let off_edge_ns = off_edge*1e9

* WAKE DELAY
* Both en rises, from en at vctl/2 to on at vdd/2. The input inverter switches below vctl/2,
* so the figure can be negative.
let on_delay = -1
foreach start 1.0e-6 3.0e-6
  let first = floor($start/step)
  let last = floor(($start + 190n)/step)
  let on_low = v(on)[first,last] lt half
  let en_low = v(en)[first,last] lt control_half
  let delay = (mean(on_low) - mean(en_low))*length(on_low)*step
  if delay > on_delay
    let on_delay = delay
  end
end
let on_delay_ns = on_delay*1e9

* STATE CHECKPOINTS
* Channel 4 stands for powered down (park). Compose reads a minus sign as a subtraction.
compose check_time values 0.99e-6 1.19e-6 1.39e-6 1.59e-6 1.79e-6 1.99e-6 2.19e-6 2.39e-6 2.59e-6 2.79e-6 2.99e-6 3.19e-6 3.39e-6 3.59e-6
compose check_channel values 4 3 2 1 0 3 3 1 2 4 4 0 0 4
compose check_mode values 1 1 1 1 1 1 0 0 0 0 0 0 1 1
let decode_errors = 0
let i = 0
while i < length(check_time)
  let at = floor(check_time[i]/step + 0.5)
  foreach k 0 1 2 3
    let want = check_channel[i] eq $k
    let decode_errors = decode_errors + want*(v(s$k)[at] lt high) + (1 - want)*(v(s$k)[at] gt low)
  end
  let k = 0
  foreach name s0b s1b s2b s3b
    let want = check_channel[i] eq k
    let decode_errors = decode_errors + want*(v($name)[at] gt low) + (1 - want)*(v($name)[at] lt high)
    let k = k + 1
  end
  let want = check_channel[i] eq 4
  let decode_errors = decode_errors + want*(v(park)[at] lt high) + (1 - want)*(v(park)[at] gt low)
  let decode_errors = decode_errors + want*(v(on)[at] gt low) + (1 - want)*(v(on)[at] lt high)
  let decode_errors = decode_errors + want*(v(onb)[at] lt high) + (1 - want)*(v(onb)[at] gt low)
  let want = check_mode[i]
  let decode_errors = decode_errors + want*(v(fast)[at] lt high) + (1 - want)*(v(fast)[at] gt low)
  let decode_errors = decode_errors + want*(v(fastb)[at] gt low) + (1 - want)*(v(fastb)[at] lt high)
  let i = i + 1
end

* POWERED-DOWN CURRENT
* En low with sel and mode at vctl, settled from 0.5 to 0.99 us.
let idd_off_na = -mean(i(vdd_decoder)[floor(0.5u/step),floor(0.99u/step)])*1e9

* FIGURES
let finished = 0
let finished = time[length(time) - 1] gt 3.59u
if finished = 0
  echo "Error: the transient did not reach 3.6 us"
else
  echo "overlaps = $&overlaps"
  echo "glitches = $&glitches"
  echo "bbm_gap_ns = $&bbm_gap_ns"
  echo "skew_ns = $&skew_ns"
  echo "hold_ns = $&hold_ns"
  echo "off_edge_ns = $&off_edge_ns"
  echo "on_delay_ns = $&on_delay_ns"
  echo "decode_errors = $&decode_errors"
  echo "idd_off_na = $&idd_off_na"
end
.endc

.end
