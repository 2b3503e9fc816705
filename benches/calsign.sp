Calibration sign: sink, comparator and counter for mid-code errors of +0.4 and -0.4 LSB
.include ../cells/redac_top.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* METHOD
* A bank search over the eight largest trim bits brings the node near its nominal RC. The bit
* period tb is then detuned by secant steps until the mid-code error
* e = (V(512a) + V(512b) - V(511) - V(513)) / (VDD/1024) is +0.4 and then -0.4 LSB. Search
* and secant runs convert 511, 512, 512 and 513 with the sink off and read each held level
* where a normal frame samples it (0.6 tb before the frame ends), because the first follower
* is still settling when the sink starts. At each tb one calibration step then runs on the
* transistors: the same four conversions, each released, the comparator powered, the sink
* started on a clk_cal edge and the trip timed. A count is the number of clk_cal edges from
* the sink start that still sample the comparator low, as the counter's synchroniser does,
* and q = n511 - n512 - n512 + n513. A negative q keeps the bank bit (capacitance too small),
* so e = +0.4 must give q < 0 and e = -0.4 must give q > 0.

.param vdd=1.8
.param tbns=625         $ bit period in ns, detuned by the search
.param tb={tbns*1n}
.param tc=62.5n         $ clk_cal period
.param holdus=0         $ wait in period 14 for the discharge, us
.param hold={holdus*1u}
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
.csparam son1={son1}
.csparam son2={son2}
.csparam son3={son3}
.csparam son4={son4}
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
* The sink stays on for the whole wait rather than stopping at the trip; the node ends lower,
* which the next clear reduces 8192 times, under 0.02 LSB.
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
* rated output load
XCload vout 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

.save v(node) v(comp_q) v(vdda)

.control
set num_threads=1
let tc_ns = tc * 1e9
let lsb_per_ns = 1.12     $ about 7 LSB per 1% of a 625 ns period
* aims at 0.39 to within 0.01, so the error reached is never above 0.4 LSB
let tolerance = 0.01
let window_us = 100
let failed = 0

* SEARCH STATE
* phase 0 searches the bank, 1 detunes tb towards the target error, 2 runs the discharges
let phase = 0
let trim_code = 0
let weight = 2048
let target = 0.39
let first = 1
let steps = 0
let tb_now = 625
let tb_next = 625
let error_now = 0
let slope = lsb_per_ns

while phase < 3
  setplot const
  let run_trim = trim_code
  let run_tb = tb_next
  let run_hold_us = 0
  let run_sink = 0
  if phase = 0
    let run_trim = trim_code + weight
    let run_tb = 625
  end
  if phase = 2
    let run_tb = tb_now
    let run_hold_us = window_us
    let run_sink = 1
  end
  alterparam trim = $&run_trim
  alterparam tbns = $&run_tb
  alterparam holdus = $&run_hold_us
  alterparam sinkon = $&run_sink
  reset
  if phase = 2
    tran 10n $&full_stop 0 20n
  else
    tran 10n $&quick_stop 0 20n
  end

  * HELD LEVELS
  let vdd_now = v(vdda)[length(time) - 1]
  let half = vdd_now / 2
  if phase < 2
    meas tran level1 find v(node) at=$&held1
    meas tran level2 find v(node) at=$&held2
    meas tran level3 find v(node) at=$&held3
    meas tran level4 find v(node) at=$&held4
    let error = (level2 + level3 - level1 - level4) / (vdd_now / 1024)
    set error_text = "$&error"
  end

  * DISCHARGES
  * Each count is the number of clk_cal edges from the sink start at which the
  * comparator still reads low; a trip missing before the sink stops fails the run.
  if phase = 2
    let counts = vector(4)
    let spans = vector(4)
    let low_at_start = 1
    let trip = 0
    meas tran start_q find v(comp_q) at=$&son1
    meas tran trip when v(comp_q)=$&half rise=1 from=$&son1
    if start_q > half or trip < son1 or trip > sink_end1
      let low_at_start = 0
    end
    let spans[0] = (trip - son1) / tc
    let trip = 0
    meas tran start_q find v(comp_q) at=$&son2
    meas tran trip when v(comp_q)=$&half rise=1 from=$&son2
    if start_q > half or trip < son2 or trip > sink_end2
      let low_at_start = 0
    end
    let spans[1] = (trip - son2) / tc
    let trip = 0
    meas tran start_q find v(comp_q) at=$&son3
    meas tran trip when v(comp_q)=$&half rise=1 from=$&son3
    if start_q > half or trip < son3 or trip > sink_end3
      let low_at_start = 0
    end
    let spans[2] = (trip - son3) / tc
    let trip = 0
    meas tran start_q find v(comp_q) at=$&son4
    meas tran trip when v(comp_q)=$&half rise=1 from=$&son4
    if start_q > half or trip < son4 or trip > sink_end4
      let low_at_start = 0
    end
    let spans[3] = (trip - son4) / tc
    let counts = ceil(spans)
    let q_counts = counts[0] - counts[1] - counts[2] + counts[3]
    let q_spans = spans[0] - spans[1] - spans[2] + spans[3]
    let longest_us = vecmax(spans) * tc * 1e6
    let shortest_us = vecmin(spans) * tc * 1e6
    set q_text = "$&q_counts"
    set q_span_text = "$&q_spans"
    set valid_text = "$&low_at_start"
    set longest_text = "$&longest_us"
    set shortest_text = "$&shortest_us"
    echo counts $&counts
  end
  destroy all
  setplot const
  if phase < 2
    let run_error = $error_text
    echo run phase $&phase trim $&run_trim tb $&run_tb ns error $&run_error LSB
  end

  * NEXT STEP
  if phase = 0
    if run_error > 0
      let trim_code = run_trim
    end
    let weight = weight / 2
    if weight < 16
      let phase = 1
      let tb_next = 625
    end
  else
    if phase = 1
      if first = 0
        let change = run_tb - tb_now
        if abs(change) > 1e-4
          let slope = (run_error - error_now) / change
        end
      end
      let first = 0
      let tb_now = run_tb
      let error_now = run_error
      let steps = steps + 1
      if abs(error_now - target) < tolerance
        let phase = 2
      else
        if steps > 8
          let failed = 1
          echo error: the bit period did not converge to $&target LSB
          let phase = 2
        end
      end
      let tb_next = tb_now + (target - error_now) / slope
    else
      if target > 0
        let tb_plus_ns = run_tb
        let error_plus = error_now
        let q_plus = $q_text
        let q_span_plus = $q_span_text
        let valid_plus = $valid_text
        let longest_plus = $longest_text
        let shortest_plus = $shortest_text
        let target = -0.39
        let steps = 0
        let phase = 1
        let tb_next = tb_now + (target - error_now) / slope
      else
        let tb_minus_ns = run_tb
        let error_minus = error_now
        let q_minus = $q_text
        let q_span_minus = $q_span_text
        let valid_minus = $valid_text
        let longest_minus = $longest_text
        let shortest_minus = $shortest_text
        let phase = 3
      end
    end
  end
end

* FIGURES
let error_plus_lsb = abs(error_plus)
let error_minus_lsb = abs(error_minus)
let discharge_max_us = longest_plus
if longest_minus > longest_plus
  let discharge_max_us = longest_minus
end
let discharge_min_us = shortest_plus
if shortest_minus < shortest_plus
  let discharge_min_us = shortest_minus
end
* a wrong sign gives a negative margin
let sign_margin_counts = 0 - q_plus
if q_minus < sign_margin_counts
  let sign_margin_counts = q_minus
end
if valid_plus = 0 or valid_minus = 0 or failed = 1
  echo error: a discharge did not trip inside its window
  let sign_margin_counts = -99
end
print trim_code tb_plus_ns tb_minus_ns error_plus_lsb error_minus_lsb
print q_plus q_minus q_span_plus q_span_minus discharge_max_us discharge_min_us
print sign_margin_counts
.endc
.end
