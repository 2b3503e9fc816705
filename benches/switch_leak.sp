Switch leakage: the outer gate's current into the middle node in hold, with buf 12 mV inside either rail
.include ../cells/redac_core.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.param margin=12m
.param edge=20n
.param vout_low=0.2
.param vout_mid=1.3
.param vout_high={vdd - 0.3}
.csparam supply_v={vdd}

* SUPPLIES
Vdda VDDA 0 {vdd}
Vddd VDDD 0 {vdd}

* SAMPLING CONTROL
* tracks the held level to 1 us, then holds
Vsamp sctl 0 pwl(0 {vdd} 1u {vdd} {1u + 1n} 0)
* the logic's own output cell on VDDD, then a VDDA buffer of redac_top for each core
Xlogic sctl 0 0 VDDD VDDD samp_logic sky130_fd_sc_hd__buf_1

* RC NODE
* one level through 180 kohm into each core's node; the driver is released and the node plays no part
Vlevel lev 0 {vdd/2}

* CASES
* each core holds vout at one level, and its buf, as the first follower would give it, moves from
* that level to 12 mV inside a rail at 1.5 us, as the next conversion takes it; 1 kohm of kit
* resistor feeds each port. The buf source's current is the outer gate's leakage into the middle node.
.subckt leak_case VDDA VSS samp_logic lev ctl_buf ctl_vout
Xbuf samp_logic VSS VSS VDDA VDDA samp sky130_fd_sc_hd__buf_2
Xrsrc lev node VSS sky130_fd_pr__res_high_po w=1.41 l=780
Xcore VDDA VSS VSS VDDA samp VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VDDA node buf hold vout redac_core
* 3.1 squares: about 1 kohm
Xrbuf ctl_buf buf VSS sky130_fd_pr__res_high_po w=1.41 l=4.37
Xrvout ctl_vout vout VSS sky130_fd_pr__res_high_po w=1.41 l=4.37
.ends leak_case

Vbuf_top_low top_low 0 pwl(0 {vout_low} 1.5u {vout_low} {1.5u + edge} {vdd - margin})
Vout_top_low out_top_low 0 {vout_low}
Xtop_low VDDA 0 samp_logic lev top_low out_top_low leak_case
Vbuf_top_mid top_mid 0 pwl(0 {vout_mid} 1.5u {vout_mid} {1.5u + edge} {vdd - margin})
Vout_top_mid out_top_mid 0 {vout_mid}
Xtop_mid VDDA 0 samp_logic lev top_mid out_top_mid leak_case
Vbuf_top_high top_high 0 pwl(0 {vout_high} 1.5u {vout_high} {1.5u + edge} {vdd - margin})
Vout_top_high out_top_high 0 {vout_high}
Xtop_high VDDA 0 samp_logic lev top_high out_top_high leak_case
Vbuf_bottom_low bottom_low 0 pwl(0 {vout_low} 1.5u {vout_low} {1.5u + edge} {margin})
Vout_bottom_low out_bottom_low 0 {vout_low}
Xbottom_low VDDA 0 samp_logic lev bottom_low out_bottom_low leak_case
Vbuf_bottom_mid bottom_mid 0 pwl(0 {vout_mid} 1.5u {vout_mid} {1.5u + edge} {margin})
Vout_bottom_mid out_bottom_mid 0 {vout_mid}
Xbottom_mid VDDA 0 samp_logic lev bottom_mid out_bottom_mid leak_case
Vbuf_bottom_high bottom_high 0 pwl(0 {vout_high} 1.5u {vout_high} {1.5u + edge} {margin})
Vout_bottom_high out_bottom_high 0 {vout_high}
Xbottom_high VDDA 0 samp_logic lev bottom_high out_bottom_high leak_case

.control
set num_threads=1
save i(vbuf_top_low) i(vbuf_top_mid) i(vbuf_top_high) i(vbuf_bottom_low) i(vbuf_bottom_mid) i(vbuf_bottom_high)
tran 10n 4u

* Read over the last microsecond, from 1.5 us after buf reached the rail.
* A failed measure keeps its last value, so each one is preset to a value no run can give.
let missing = 1e6
let failures = 0
let worst = 0
foreach case top_low top_mid top_high bottom_low bottom_mid bottom_high
  let leak = missing
  meas tran leak avg i(vbuf_{$case}) from=3u to=4u
  if leak = missing
    let failures = failures + 1
  else
    let leak_na = abs(leak)*1e9
    echo "leak_{$case}_na = $&leak_na"
    if leak_na > worst
      let worst = leak_na
    end
  end
end
if failures = 0
  echo "switch_leak_na = $&worst"
else
  echo "switch_leak: $&failures measures failed"
end
.endc
.end
