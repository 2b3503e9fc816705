Calibration sign: sink, comparator and counter for mid-code errors of +0.4 and -0.4 LSB
.include ../cells/redac_top.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* METHOD
* A bank search over the eight largest trim bits brings the node near its nominal RC. The bit
* period tb is then detuned until the mid-code error
* e = (V(512a) + V(512b) - V(511) - V(513)) / (VDD/1024) is +0.4 and then -0.4 LSB, first by
* stepping past the target to bracket it and then by regula falsi (Illinois) inside the bracket,
* a fixed number of runs at most. These runs convert 511, 512, 512 and 513 with the sink off and
* read each level on the node where a normal frame samples it (0.6 tb before the frame ends).
* At each tb one calibration step then runs: the same four conversions, each released, the
* comparator powered, the sink started on a clk_cal edge and the trip timed. A count is the
* number of clk_cal edges from the sink start that still sample the comparator low, as the
* counter's synchroniser does, and q = n511 - n512 - n512 + n513. A negative q keeps the bank bit
* (capacitance too small), so e = +0.4 must give q < 0 and e = -0.4 must give q > 0.
* The discharge window comes from a pilot discharge of the first conversion, which stops at the
* trip, so it follows the trip point and slope of the corner.

* Trapezoidal integration rings at the driver's one-shot edges in the 511 frame and scatters
* V(511) by 0.3 mV from one bit period to the next, which no secant or bracket can follow.
* Gear at reltol 1e-5 keeps e(tb) smooth to about 0.005 LSB.
.options method=gear reltol=1e-5

.param vdd=1.8
.param tbns=625         $ bit period in ns, detuned by the search
.param tb={tbns*1n}
.param tc=62.5n         $ clk_cal period
.param windowus=0       $ added to period 14 for the discharge, us
.param hold={windowus*1u}
.param sinkon=0
.param trim=0
.param edge=0.5n
.param lead=1u

* FRAME TIMES
.param fl={16*tb + hold}
.param f1={lead}
.param f2={f1 + fl}
.param f3={f2 + fl}
.param f4={f3 + fl}

* The request rises with period 14 and passes two synchroniser flops, so the sink starts on
* the third clk_cal edge after it; clk_cal runs free from t = 0.
.param son1={tc*(ceil((f1 + 14*tb)/tc) + 2)}
.param son2={tc*(ceil((f2 + 14*tb)/tc) + 2)}
.param son3={tc*(ceil((f3 + 14*tb)/tc) + 2)}
.param son4={tc*(ceil((f4 + 14*tb)/tc) + 2)}
.param soff={15*tb + hold - tc}
.param pwroff={15*tb + hold}
.param sinkv={sinkon*vdd}
.csparam tc={tc}
.csparam half_vdd={vdd/2}
.csparam son1={son1}
.csparam son2={son2}
.csparam son3={son3}
.csparam son4={son4}
* The node is read 10 ns before each sink start: a time passed through the control language
* keeps six digits, 0.5 ns at 100 us, and the sink's start pulls the node down at once.
.csparam onset1={son1 - 10n}
.csparam onset2={son2 - 10n}
.csparam onset3={son3 - 10n}
.csparam onset4={son4 - 10n}
.csparam held1={f1 + 15.4*tb}
.csparam held2={f2 + 15.4*tb}
.csparam held3={f3 + 15.4*tb}
.csparam held4={f4 + 15.4*tb}
.csparam quick_stop={f4 + 15.5*tb}
.csparam full_stop={f4 + 15*tb + hold}
.csparam sink_end1={f1 + soff}
.csparam sink_end2={f2 + soff}
.csparam sink_end3={f3 + soff}
.csparam sink_end4={f4 + soff}

* SUPPLY
Vdda VDDA 0 {vdd}

* CONTROLS
* codes 511, 512, 512 and 513 in frames 1 to 4
Vbit bit_src 0 pwl(0 0
+ {f1 + 3*tb} 0 {f1 + 3*tb + edge} {vdd} {f1 + 12*tb} {vdd} {f1 + 12*tb + edge} 0
+ {f2 + 12*tb} 0 {f2 + 12*tb + edge} {vdd} {f2 + 13*tb} {vdd} {f2 + 13*tb + edge} 0
+ {f3 + 12*tb} 0 {f3 + 12*tb + edge} {vdd} {f3 + 13*tb} {vdd} {f3 + 13*tb + edge} 0
+ {f4 + 3*tb} 0 {f4 + 3*tb + edge} {vdd} {f4 + 4*tb} {vdd} {f4 + 4*tb + edge} 0
+ {f4 + 12*tb} 0 {f4 + 12*tb + edge} {vdd} {f4 + 13*tb} {vdd} {f4 + 13*tb + edge} 0)
Vrel rel_src 0 pwl(0 0
+ {f1 + 13*tb} 0 {f1 + 13*tb + edge} {vdd} {f2} {vdd} {f2 + edge} 0
+ {f2 + 13*tb} 0 {f2 + 13*tb + edge} {vdd} {f3} {vdd} {f3 + edge} 0
+ {f3 + 13*tb} 0 {f3 + 13*tb + edge} {vdd} {f4} {vdd} {f4 + edge} 0
+ {f4 + 13*tb} 0 {f4 + 13*tb + edge} {vdd})
* comparator powered from release to the end of period 14
Vpwr pwr_src 0 pwl(0 0
+ {f1 + 13*tb} 0 {f1 + 13*tb + edge} {vdd} {f1 + pwroff} {vdd} {f1 + pwroff + edge} 0
+ {f2 + 13*tb} 0 {f2 + 13*tb + edge} {vdd} {f2 + pwroff} {vdd} {f2 + pwroff + edge} 0
+ {f3 + 13*tb} 0 {f3 + 13*tb + edge} {vdd} {f3 + pwroff} {vdd} {f3 + pwroff + edge} 0
+ {f4 + 13*tb} 0 {f4 + 13*tb + edge} {vdd} {f4 + pwroff} {vdd} {f4 + pwroff + edge} 0)
* The sink stays on for the whole window rather than stopping at the trip; the node ends lower,
* which the next frame's thirteen halvings reduce 8192 times.
Vsink sink_src 0 pwl(0 0
+ {son1} 0 {son1 + edge} {sinkv} {f1 + soff} {sinkv} {f1 + soff + edge} 0
+ {son2} 0 {son2 + edge} {sinkv} {f2 + soff} {sinkv} {f2 + soff + edge} 0
+ {son3} 0 {son3 + edge} {sinkv} {f3 + soff} {sinkv} {f3 + soff + edge} 0
+ {son4} 0 {son4 + edge} {sinkv} {f4 + soff} {sinkv} {f4 + soff + edge} 0)
Vsamp samp_src 0 0
Rbit bit_src bit_in 1k
Rrel rel_src rel_in 1k
Rpwr pwr_src pwr_in 1k
Rsink sink_src sink_in 1k
Rsamp samp_src samp_in 1k
Xbit bit_in 0 0 VDDA VDDA bit sky130_fd_sc_hd__buf_2
Xrel rel_in 0 0 VDDA VDDA rel sky130_fd_sc_hd__buf_2
Xsamp samp_in 0 0 VDDA VDDA samp sky130_fd_sc_hd__buf_2
* buf_1 on sink_en and comp_pwr, as in the top level
Xpwr pwr_in 0 0 VDDA VDDA comp_pwr sky130_fd_sc_hd__buf_1
Xsink sink_in 0 0 VDDA VDDA sink_en sky130_fd_sc_hd__buf_1

* TRIM CODE
Vt0 t0_src 0 {vdd*(trim - 2*floor(trim/2))}
Vt1 t1_src 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
Vt2 t2_src 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
Vt3 t3_src 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
Vt4 t4_src 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
Vt5 t5_src 0 {vdd*(floor(trim/32) - 2*floor(trim/64))}
Vt6 t6_src 0 {vdd*(floor(trim/64) - 2*floor(trim/128))}
Vt7 t7_src 0 {vdd*(floor(trim/128) - 2*floor(trim/256))}
Vt8 t8_src 0 {vdd*(floor(trim/256) - 2*floor(trim/512))}
Vt9 t9_src 0 {vdd*(floor(trim/512) - 2*floor(trim/1024))}
Vt10 t10_src 0 {vdd*(floor(trim/1024) - 2*floor(trim/2048))}
Vt11 t11_src 0 {vdd*floor(trim/2048)}
Xt0 t0_src 0 0 VDDA VDDA t0 sky130_fd_sc_hd__buf_1
Xt1 t1_src 0 0 VDDA VDDA t1 sky130_fd_sc_hd__buf_1
Xt2 t2_src 0 0 VDDA VDDA t2 sky130_fd_sc_hd__buf_1
Xt3 t3_src 0 0 VDDA VDDA t3 sky130_fd_sc_hd__buf_1
Xt4 t4_src 0 0 VDDA VDDA t4 sky130_fd_sc_hd__buf_1
Xt5 t5_src 0 0 VDDA VDDA t5 sky130_fd_sc_hd__buf_1
Xt6 t6_src 0 0 VDDA VDDA t6 sky130_fd_sc_hd__buf_1
Xt7 t7_src 0 0 VDDA VDDA t7 sky130_fd_sc_hd__buf_1
Xt8 t8_src 0 0 VDDA VDDA t8 sky130_fd_sc_hd__buf_1
Xt9 t9_src 0 0 VDDA VDDA t9 sky130_fd_sc_hd__buf_1
Xt10 t10_src 0 0 VDDA VDDA t10 sky130_fd_sc_hd__buf_1
Xt11 t11_src 0 0 VDDA VDDA t11 sky130_fd_sc_hd__buf_1

* ANALOG BLOCKS
Xanalog VDDA 0 bit rel samp sink_en comp_pwr t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 comp_q node hold vout redac_analog
* the rated 5 pF load, the user's own capacitance: it does not follow the IP's cap corner
Cload vout 0 5p

.save v(node) v(comp_q) v(sink_en) v(vdda)

.control
set num_threads=1
let lsb_per_ns = 1.1      $ first guess of de/dtb, about 7 LSB per 1% of a 625 ns period
let tolerance = 0.03      $ reached error against its target, LSB
let close_enough = 0.01   $ ends the detuning early
let tries_max = 4         $ runs to find a bracket
let steps_max = 4         $ regula falsi runs inside it
let cap_us = 256          $ 4095 counts: the counter stops a discharge there
let failed = 0

* SEARCH STATE
* phase 0 searches the bank, 1 converts at the nominal tb if the bank kept no bit, 2 detunes tb
* towards the target, 3 runs the pilot discharge, 4 runs the calibration step, 5 ends
let phase = 0
let trim_code = 0
let weight = 2048
let target = 0.4
let slope = lsb_per_ns
let tb_next = 625
let window_us = 0
let pilot_us = 0
let start_detuning = 0

while phase < 5
  setplot const
  let run_phase = phase
  let run_trim = trim_code
  let run_tb = tb_next
  let run_window_us = 0
  let run_sink = 0
  if run_phase = 0
    let run_trim = trim_code + weight
    let run_tb = 625
  end
  if run_phase = 3
    let run_window_us = cap_us
    let run_sink = 1
  end
  if run_phase = 4
    let run_window_us = window_us
    let run_sink = 1
  end
  alterparam trim = $&run_trim
  alterparam tbns = $&run_tb
  alterparam windowus = $&run_window_us
  alterparam sinkon = $&run_sink
  reset
  if run_phase = 3
    * stop at the first trip, so the pilot costs one discharge and not a capped window
    stop when v(sink_en) > $&half_vdd when v(comp_q) > $&half_vdd
  end
  if run_phase < 3
    tran 10n $&quick_stop 0 20n
  else
    tran 10n $&full_stop 0 20n
  end

  * LEVELS
  * at the sampling instant of a normal frame, and at each sink start
  let vdd_now = v(vdda)[length(time) - 1]
  let half = vdd_now / 2
  let lsb = vdd_now / 1024
  set onset_text = "0"
  if run_phase < 3 or run_phase = 4
    meas tran before1 find v(node) at=$&onset1
    meas tran before2 find v(node) at=$&onset2
    meas tran before3 find v(node) at=$&onset3
    meas tran before4 find v(node) at=$&onset4
    let onset_error = (before2 + before3 - before1 - before4) / lsb
    set onset_text = "$&onset_error"
  end
  if run_phase < 3
    meas tran level1 find v(node) at=$&held1
    meas tran level2 find v(node) at=$&held2
    meas tran level3 find v(node) at=$&held3
    meas tran level4 find v(node) at=$&held4
    let error = (level2 + level3 - level1 - level4) / lsb
    set error_text = "$&error"
  end

  * PILOT DISCHARGE
  * A run that did not stop found no trip within the capped window.
  if run_phase = 3
    delete all
    let pilot = 0
    let pilot_start = vdd_now
    let pilot_trip = 0
    if time[length(time) - 1] < full_stop - 1u
      meas tran pilot_start find v(comp_q) at=$&son1
      meas tran pilot_trip when v(comp_q)=$&half rise=1 from=$&son1
      if pilot_start < half and pilot_trip > son1
        let pilot = (pilot_trip - son1) * 1e6
      end
    end
    set pilot_text = "$&pilot"
  end

  * DISCHARGES
  * Each trip must fall inside its own window, with the comparator still low at its start.
  if run_phase = 4
    let trips = vector(4)
    let starts = vector(4)
    let ends = vector(4)
    let starts[0] = son1
    let starts[1] = son2
    let starts[2] = son3
    let starts[3] = son4
    let ends[0] = sink_end1
    let ends[1] = sink_end2
    let ends[2] = sink_end3
    let ends[3] = sink_end4
    let valid = 1
    let trip1 = 0
    let trip2 = 0
    let trip3 = 0
    let trip4 = 0
    meas tran low1 find v(comp_q) at=$&son1
    meas tran low2 find v(comp_q) at=$&son2
    meas tran low3 find v(comp_q) at=$&son3
    meas tran low4 find v(comp_q) at=$&son4
    meas tran trip1 when v(comp_q)=$&half rise=1 from=$&son1
    meas tran trip2 when v(comp_q)=$&half rise=1 from=$&son2
    meas tran trip3 when v(comp_q)=$&half rise=1 from=$&son3
    meas tran trip4 when v(comp_q)=$&half rise=1 from=$&son4
    meas tran tripped1 find v(node) at=$&trip1
    meas tran tripped2 find v(node) at=$&trip2
    meas tran tripped3 find v(node) at=$&trip3
    meas tran tripped4 find v(node) at=$&trip4
    let trips[0] = trip1
    let trips[1] = trip2
    let trips[2] = trip3
    let trips[3] = trip4
    if low1 > half or low2 > half or low3 > half or low4 > half
      let valid = 0
    end
    if vecmin(trips - starts) <= 0 or vecmax(trips - ends) >= 0
      let valid = 0
    end
    let spans = (trips - starts) / tc
    let counts = ceil(spans)
    if vecmin(counts) < 16 or vecmax(counts) > 4095
      let valid = 0
    end
    let q_counts = counts[0] - counts[1] - counts[2] + counts[3]
    let q_spans = spans[0] - spans[1] - spans[2] + spans[3]
    let depth_mv = (before2 + before3 - tripped2 - tripped3) / 2 * 1000
    let longest_us = vecmax(spans) * tc * 1e6
    let shortest_us = vecmin(spans) * tc * 1e6
    set q_text = "$&q_counts"
    set q_span_text = "$&q_spans"
    set valid_text = "$&valid"
    set depth_text = "$&depth_mv"
    set longest_text = "$&longest_us"
    set shortest_text = "$&shortest_us"
    echo counts $&counts
  end
  destroy all
  setplot const
  let run_onset = $onset_text
  if run_phase < 3
    let run_error = $error_text
    echo run phase $&run_phase trim $&run_trim tb $&run_tb ns error $&run_error LSB at sink start $&run_onset LSB
  end

  * NEXT STEP
  if run_phase = 0
    if run_error > 0
      let trim_code = run_trim
      let error_kept = run_error
      let onset_kept = run_onset
    end
    let weight = weight / 2
    if weight < 16
      let phase = 1
      let tb_next = 625
    end

    * the last bit kept already converted the final code at the nominal tb
    if weight < 16 and trim_code > 0
      let tb_near = 625
      let error_near = error_kept
      let onset_near = onset_kept
      let tb_last = 625
      let error_last = error_kept
      let phase = 2
      let start_detuning = 1
    end
  end
  if run_phase = 1
    let tb_near = run_tb
    let error_near = run_error
    let onset_near = run_onset
    let tb_last = run_tb
    let error_last = run_error
    let phase = 2
    let start_detuning = 1
  end
  if run_phase = 2
    let miss = run_error - target
    if abs(miss) < abs(best_error - target)
      let best_tb = run_tb
      let best_error = run_error
      let best_onset = run_onset
    end
    if abs(run_tb - tb_last) > 0.01
      let measured = (run_error - error_last) / (run_tb - tb_last)
      if abs(measured) > 0.3 and abs(measured) < 5
        let slope = measured
      end
    end
    let tb_last = run_tb
    let error_last = run_error

    * Illinois step: the end that stays has its miss halved, so neither end sticks
    if bracketed = 1
      let steps = steps + 1
      if miss * miss_b < 0
        let tb_a = tb_b
        let miss_a = miss_b
      else
        let miss_a = miss_a / 2
      end
      let tb_b = run_tb
      let miss_b = miss
    else
      let tries = tries + 1
      if miss * miss_a <= 0
        let bracketed = 1
        let tb_b = run_tb
        let miss_b = miss
      else
        let tb_a = run_tb
        let miss_a = miss
        let past = past * 2
      end
    end

    let done = 0
    if abs(best_error - target) < close_enough or steps >= steps_max
      let done = 1
    end
    if bracketed = 0 and tries >= tries_max
      let done = 1
    end
    if done = 1
      let tb_next = best_tb
      let phase = 4
      if target > 0
        let phase = 3
      end
    else
      if bracketed = 1
        let tb_next = tb_b - miss_b * (tb_b - tb_a) / (miss_b - miss_a)
      else
        let aim = past
        if miss_a > 0
          let aim = 0 - past
        end
        let tb_next = tb_a + (aim - miss_a) / slope
      end
    end
  end
  if run_phase = 3
    let pilot_us = $pilot_text
    if pilot_us > 0
      * room for the other three codes, a few LSB apart near the target
      let window_us = ceil(1.25 * pilot_us + 8)
      if window_us > cap_us
        let window_us = cap_us
      end
    else
      let failed = 1
      echo pilot discharge found no trip within $&cap_us us
      let window_us = cap_us
    end
    let phase = 4
  end

  * The reached error is the converged one at the sampling instant, moved by what the step's
  * own discharges left on the node by each sink start.
  if run_phase = 4
    let reached = best_error + run_onset - best_onset
    if abs(reached - target) > tolerance
      let failed = 1
      echo the step reached $&reached LSB against $&target LSB
    end
    if target > 0
      let tb_plus_ns = run_tb
      let error_plus = reached
      let q_plus = $q_text
      let q_span_plus = $q_span_text
      let valid_plus = $valid_text
      let depth_plus = $depth_text
      let longest_plus = $longest_text
      let shortest_plus = $shortest_text
      let target = -0.4
      let tb_near = best_tb
      let error_near = best_error
      let onset_near = best_onset
      let phase = 2
      let start_detuning = 1
    else
      let tb_minus_ns = run_tb
      let error_minus = reached
      let q_minus = $q_text
      let q_span_minus = $q_span_text
      let valid_minus = $valid_text
      let depth_minus = $depth_text
      let longest_minus = $longest_text
      let shortest_minus = $shortest_text
      let phase = 5
    end
  end

  * A new target starts from the nearest point so far, on the slope seen so far.
  if start_detuning = 1
    let start_detuning = 0
    let tb_a = tb_near
    let miss_a = error_near - target
    let best_tb = tb_near
    let best_error = error_near
    let best_onset = onset_near
    let bracketed = 0
    let tries = 0
    let steps = 0
    let past = 0.1
    let aim = past
    if miss_a > 0
      let aim = 0 - past
    end
    let tb_next = tb_a + (aim - miss_a) / slope
  end
end

* FIGURES
let error_plus_lsb = error_plus
let error_minus_lsb = error_minus
let discharge_max_us = longest_plus
if longest_minus > longest_plus
  let discharge_max_us = longest_minus
end
let discharge_min_us = shortest_plus
if shortest_minus < shortest_plus
  let discharge_min_us = shortest_minus
end
let trip_below_512_mv = depth_plus
if depth_minus < depth_plus
  let trip_below_512_mv = depth_minus
end
let q_plus_counts = q_plus
let q_minus_counts = q_minus
* a wrong sign gives a margin under 1
let sign_margin_counts = 0 - q_plus
if q_minus < sign_margin_counts
  let sign_margin_counts = q_minus
end
print trim_code tb_plus_ns tb_minus_ns error_plus_lsb error_minus_lsb
print pilot_us window_us discharge_max_us discharge_min_us trip_below_512_mv
print q_plus_counts q_minus_counts q_span_plus q_span_minus
print sign_margin_counts
if valid_plus = 0 or valid_minus = 0
  echo error: a discharge did not trip inside its window
end
if failed = 1
  echo error: the detuning or the pilot discharge failed
end
.endc
.end
