Decoder12 sequencing and powered-down current, loaded by mux12
.option method=gear reltol=1e-4 klu

* SUPPLIES
* The decoder has a supply source of its own so that its share of the current is read alone.
Vdd vdd 0 {vdd}
Vdd_decoder vdd_decoder 0 {vdd}
Vcontrol control 0 {vctl}
Vdd_pins_low vdd_pins_low 0 {vdd}

* CONTROL PINS
* Up to 3.6 us every change has 5 ns edges. From 4 us the port changes between channels 1 and
* 2, both bits at once, with 1, 20 and 50 ns pin edges, the pins together and each 4 ns behind
* the other.
Ven en_drive 0 PWL(0 0 1u 0 1.005u {vctl} 2.6u {vctl} 2.605u 0 3u 0 3.005u {vctl} 3.4u {vctl} 3.405u 0
+ 3.7u 0 3.705u {vctl})
Vsel0 sel0_drive 0 PWL(0 {vctl} 1.2u {vctl} 1.205u 0 1.4u 0 1.405u {vctl} 1.6u {vctl} 1.605u 0
+ 1.8u 0 1.805u {vctl} 2.4u {vctl} 2.405u 0 3.6u 0 3.605u {vctl}
+ 4000n {vctl} 4001n 0 4300n 0 4301n {vctl} 4600n {vctl} 4601n 0 4900n 0 4901n {vctl}
+ 5204n {vctl} 5205n 0 5504n 0 5505n {vctl} 5800n {vctl} 5820n 0 6100n 0 6120n {vctl}
+ 6400n {vctl} 6420n 0 6700n 0 6720n {vctl} 7004n {vctl} 7024n 0 7304n 0 7324n {vctl}
+ 7600n {vctl} 7650n 0 7900n 0 7950n {vctl} 8200n {vctl} 8250n 0 8500n 0 8550n {vctl}
+ 8804n {vctl} 8854n 0 9104n 0 9154n {vctl})
Vsel1 sel1_drive 0 PWL(0 {vctl} 1.4u {vctl} 1.405u 0 1.8u 0 1.805u {vctl} 2.2u {vctl} 2.205u 0
+ 2.4u 0 2.405u {vctl} 2.8u {vctl} 2.805u 0
+ 4000n 0 4001n {vctl} 4300n {vctl} 4301n 0 4604n 0 4605n {vctl} 4904n {vctl} 4905n 0
+ 5200n 0 5201n {vctl} 5500n {vctl} 5501n 0 5800n 0 5820n {vctl} 6100n {vctl} 6120n 0
+ 6404n 0 6424n {vctl} 6704n {vctl} 6724n 0 7000n 0 7020n {vctl} 7300n {vctl} 7320n 0
+ 7600n 0 7650n {vctl} 7900n {vctl} 7950n 0 8204n 0 8254n {vctl} 8504n {vctl} 8554n 0
+ 8800n 0 8850n {vctl} 9100n {vctl} 9150n 0)
Vmode mode_drive 0 PWL(0 {vctl} 2u {vctl} 2.005u 0 3.2u 0 3.205u {vctl})
Ren en_drive en 100
Rsel0 sel0_drive sel0 100
Rsel1 sel1_drive sel1 100
Rmode mode_drive mode 100

* ANALOG INPUTS
Vin0 in0_drive 0 0.2
Vin1 in1_drive 0 0.3
Vin2 in2_drive 0 0.4
Vin3 in3_drive 0 0.5
Rin0 in0_drive in0 1k
Rin1 in1_drive in1 1k
Rin2 in2_drive in2 1k
Rin3 in3_drive in3 1k

* CIRCUIT
.include cells/decoder12.spice
.include cells/mux12.spice
Xdecoder sel0 sel1 en mode s0 s0b s1 s1b s2 s2b s3 s3b park on onb fast fastb vdd_decoder 0 decoder12
Xmux in0 in1 in2 in3 s0 s0b s1 s1b s2 s2b s3 s3b park muxout vdd 0 mux12
Xload_muxout muxout 0 cparasitic c=100f  $ amplifier input gate and wire
Xload_on on 0 cparasitic c=100f  $ bias switch gates
Xload_onb onb 0 cparasitic c=100f  $ bias switch gates
Xload_fast fast 0 cparasitic c=100f  $ bias switch gates
Xload_fastb fastb 0 cparasitic c=100f  $ bias switch gates

* POWERED-DOWN COPY
* Every pin held low. The main copy reads the pins high, since sel and mode sit at vctl while en
* is low before 1 us.
Xdecoder_pins_low 0 0 0 0 low_s0 low_s0b low_s1 low_s1b low_s2 low_s2b low_s3
+ low_s3b low_park low_on low_onb low_fast low_fastb vdd_pins_low 0 decoder12

.control
set num_threads=1
save s0 s0b s1 s1b s2 s2b s3 s3b park on onb fast fastb en control vdd_decoder vdd_decoder#branch
+ vdd_pins_low#branch xdecoder.request0 xdecoder.request1 xdecoder.request2 xdecoder.request3
+ xdecoder.sel0_w xdecoder.sel1_w xdecoder.en_w xdecoder.mode_w xdecoder.xhold0.late_n xdecoder.xhold0.late
tran 10p 9.4u 0 0.2n
linearize
let step = 10p
let half = mean(v(vdd_decoder))/2
let high = 1.8*half
let low = 0.2*half
let control_half = mean(v(control))/2

* CONDUCTING ELEMENTS
* A gate conducts while s_k is above or s_kb below vdd/2, and park (element 4) while it is above
* vdd/2.
let conducting0 = (v(s0) gt half) or (v(s0b) lt half)
let conducting1 = (v(s1) gt half) or (v(s1b) lt half)
let conducting2 = (v(s2) gt half) or (v(s2b) lt half)
let conducting3 = (v(s3) gt half) or (v(s3b) lt half)
let conducting4 = v(park) gt half
let conducting = conducting0 + conducting1 + conducting2 + conducting3 + conducting4
let points = length(conducting)
let several = conducting gt 1.5
let overlaps = several[0] + mean(several[1,points-1] gt several[0,points-2])*(points-1)

* EVENTS
* Element 4 stands for park. The first ten events have 5 ns edges, the rest are the changes
* between channels 1 and 2 with slow or skewed pins, whose windows are longer.
compose event_time values 1.0e-6 1.2e-6 1.4e-6 1.6e-6 1.8e-6 2.2e-6 2.4e-6 2.6e-6 3.0e-6 3.4e-6
+ 4.0e-6 4.3e-6 4.6e-6 4.9e-6 5.2e-6 5.5e-6 5.8e-6 6.1e-6 6.4e-6 6.7e-6 7.0e-6 7.3e-6 7.6e-6
+ 7.9e-6 8.2e-6 8.5e-6 8.8e-6 9.1e-6
compose event_before values 4 3 2 1 0 3 1 2 4 0 1 2 1 2 1 2 1 2 1 2 1 2 1 2 1 2 1 2
compose event_after values 3 2 1 0 3 1 2 4 0 4 2 1 2 1 2 1 2 1 2 1 2 1 2 1 2 1 2 1
let fast_events = 10
let event_span = 190n + 100n*(vector(length(event_time)) ge fast_events)

* BREAK-BEFORE-MAKE GAPS AND STRAY CONDUCTION
* Every event must leave exactly one stretch with nothing conducting. A window with none gives
* a gap of zero, and a window with more counts as a glitch. Stray conduction is the time that
* any element other than the old and the new one conducts in the window.
let none = conducting lt 0.5
let bbm_gap = 1
let glitches = 0
let stray = 0
let i = 0
while i < length(event_time)
  let first = floor(event_time[i]/step)
  let last = floor((event_time[i] + event_span[i])/step)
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
  let strayed = 0
  foreach k 0 1 2 3 4
    let other = (event_before[i] ne $k) and (event_after[i] ne $k)
    let strayed = strayed + other*mean(conducting{$k}[first,last])*size*step
  end
  if strayed > stray
    let stray = strayed
  end
  let i = i + 1
end
let bbm_gap_ns = bbm_gap*1e9
let stray_conduct_ns = stray*1e9

* SKEW, HOLD AND TURN-OFF EDGES
* A request line that is low both before and after an event and still goes high in it carries
* a decode glitch, whose width is the skew that the hold must swallow. The hold runs from the
* new request's rise to its gate's rise, and the turn-off edge of the old gate is its s_k fall
* and s_kb rise from 10 to 90% of vdd. Skew and hold are read on the 5 ns edges, and the longest
* glitch of the slow and skewed pins separately.
let skew = 0
let slow_skew = 0
let hold = 1
let off_edge = 1
let i = 0
while i < length(event_time)
  let first = floor(event_time[i]/step)
  let last = floor((event_time[i] + event_span[i])/step)
  let size = last - first + 1
  foreach k 0 1 2 3
    let other = (event_before[i] ne $k) and (event_after[i] ne $k)
    let glitch = other*mean(v(xdecoder.request$k)[first,last] gt half)*size*step
    if i < fast_events
      if glitch > skew
        let skew = glitch
      end
    else
      if glitch > slow_skew
        let slow_skew = glitch
      end
    end
    if event_after[i] eq $k
      let delay = (mean(v(xdecoder.request$k)[first,last] gt half) - mean(v(s$k)[first,last] gt half))*size*step
      if (delay < hold) and (i < fast_events)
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
let slow_skew_ns = slow_skew*1e9
let hold_ns = hold*1e9
let off_edge_ns = off_edge*1e9

* TURN-ON EDGES
* The new gate's s_k rise and s_kb fall from 10 to 90% of vdd, on the 5 ns edges.
let on_edge = 1
let i = 0
while i < fast_events
  let first = floor(event_time[i]/step)
  let last = floor((event_time[i] + event_span[i])/step)
  let size = last - first + 1
  foreach k 0 1 2 3
    if event_after[i] eq $k
      let rise = mean((v(s$k)[first,last] gt low) and (v(s$k)[first,last] lt high))*size*step
      let fall = mean((v(s{$k}b)[first,last] gt low) and (v(s{$k}b)[first,last] lt high))*size*step
      if rise < on_edge
        let on_edge = rise
      end
      if fall < on_edge
        let on_edge = fall
      end
    end
  end
  let i = i + 1
end
let on_edge_ns = on_edge*1e9

* WAKE DELAY
* Both en rises, from en at vctl/2 to on at vdd/2.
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
+ 3.99e-6 4.29e-6 4.59e-6 4.89e-6 5.19e-6 5.49e-6 5.79e-6 6.09e-6 6.39e-6 6.69e-6 6.99e-6
+ 7.29e-6 7.59e-6 7.89e-6 8.19e-6 8.49e-6 8.79e-6 9.09e-6 9.39e-6
compose check_channel values 4 3 2 1 0 3 3 1 2 4 4 0 0 4 1 2 1 2 1 2 1 2 1 2 1 2 1 2 1 2 1 2 1
compose check_mode values 1 1 1 1 1 1 0 0 0 0 0 0 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1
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
* En low with sel and mode at vctl, settled from 0.5 to 0.99 us, and the copy with every pin
* low over the same time.
let idd_off_pins_high_na = -mean(i(vdd_decoder)[floor(0.5u/step),floor(0.99u/step)])*1e9
let idd_off_pins_low_na = -mean(i(vdd_pins_low)[floor(0.5u/step),floor(0.99u/step)])*1e9
let idd_off_na = idd_off_pins_high_na
if idd_off_pins_low_na > idd_off_na
  let idd_off_na = idd_off_pins_low_na
end

* RAIL EXCURSION
* Largest departure beyond vss or vdd of the select lines, the input stages and one hold.
let excursion = 0
foreach node s0 s0b s1 s1b s2 s2b s3 s3b park xdecoder.sel0_w xdecoder.sel1_w xdecoder.en_w xdecoder.mode_w xdecoder.xhold0.late_n xdecoder.xhold0.late
  let above = vecmax(v($node) - v(vdd_decoder))
  let below = -vecmin(v($node))
  if above > excursion
    let excursion = above
  end
  if below > excursion
    let excursion = below
  end
end
let rail_excursion_mv = excursion*1e3

* FIGURES
let finished = 0
let finished = time[length(time) - 1] gt 9.39u
if finished = 0
  echo "Error: the transient did not reach 9.4 us"
else
  echo "overlaps = $&overlaps"
  echo "glitches = $&glitches"
  echo "bbm_gap_ns = $&bbm_gap_ns"
  echo "skew_ns = $&skew_ns"
  echo "slow_skew_ns = $&slow_skew_ns"
  echo "hold_ns = $&hold_ns"
  echo "off_edge_ns = $&off_edge_ns"
  echo "on_edge_ns = $&on_edge_ns"
  echo "stray_conduct_ns = $&stray_conduct_ns"
  echo "on_delay_ns = $&on_delay_ns"
  echo "decode_errors = $&decode_errors"
  echo "rail_excursion_mv = $&rail_excursion_mv"
  echo "idd_off_pins_high_na = $&idd_off_pins_high_na"
  echo "idd_off_pins_low_na = $&idd_off_pins_low_na"
  echo "idd_off_na = $&idd_off_na"
end
.endc

.end
