Held output: supply rejection and output noise with the sampling switch open
.include ../cells/redac_follower.spice
.include ../cells/redac_core.spice
.include ../cells/redac_bias.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8
.param held={vdd/2}

* SUPPLY
* the ac stimulus sits on VDDA, which feeds the bias, both followers, the switch's gate drive and
* the chip's buffer on samp
Vdda VDDA 0 dc {vdd} ac 1

* BIAS
* ib_sink feeds the calibration sink in the chip; here it sinks from the supply
Xbias VDDA 0 ibias1 ibias2 VDDA redac_bias

* RC NODE
* a ground-referred level through 180 kohm, the source impedance of the DAC node; in hold the node
* is cut off from the output, so its own supply dependence does not matter here
Vlevel lev 0 {held}
Xrsrc lev node 0 sky130_fd_pr__res_high_po w=1.41 l=780

* SAMPLING CONTROL
* held low (hold) through the chip's buffer on VDDA
Vsamp sctl 0 0
Xbuf sctl 0 0 VDDA VDDA samp sky130_fd_sc_hd__buf_2

* CHAIN
Xf1 VDDA 0 ibias1 node buf buf redac_follower
* driver released (bit low, rel high), the bank's largest bit on, near the trim the search picks
Xcore VDDA 0 0 VDDA samp 0 0 0 0 0 0 0 0 0 0 0 VDDA node buf hold vout redac_core
Xf2 VDDA 0 ibias2 hold vout vout redac_follower rated_load=1
* the rated 5 pF load, the user's own capacitance: it does not follow the IP's cap corner
Cload vout 0 5p

* HOLD NODE BIAS
* 1 Tohm gives the open hold node its operating point; its pole sits at 0.16 Hz, below every
* frequency read here, and its noise integrates to the hold capacitor's kT/C under 1 Hz
Vhold hbias 0 {held}
Rhold hbias hold 1e12 noisy=1

.control
set num_threads=1
* A failed measure keeps its last value, so each one is preset to a value no run can give.
* Each analysis opens a new plot, so the figures are kept in variables.
set failures = 0
ac dec 20 10 100meg
let missing = 1e6
let gain_10k = missing
let gain_1m = missing
let hold_10k = missing
let rejection = -db(v(vout))
let hold_coupling = -db(v(hold))
meas ac gain_10k find rejection at=10k
meas ac gain_1m find rejection at=1meg
meas ac hold_10k find hold_coupling at=10k
if gain_10k = missing | gain_1m = missing | hold_10k = missing
  set failures = 1
end
set psrr_10k = "$&gain_10k"
set psrr_1m = "$&gain_1m"
set hold_10k = "$&hold_10k"

* noise totals are in the second plot of each noise run
noise v(vout) Vdda dec 20 10 50k
setplot noise2
let band_uv = onoise_total*1e6
set band = "$&band_uv"
noise v(vout) Vdda dec 20 10 10meg
setplot noise4
let wide_uv = onoise_total*1e6
set wide = "$&wide_uv"

if $failures = 0
  echo "psrr_10k_db = $psrr_10k"
  echo "psrr_1m_db = $psrr_1m"
  echo "hold_psrr_10k_db = $hold_10k"
  echo "noise_50k_uv = $band"
  echo "noise_10m_uv = $wide"
else
  echo "supply: a measure failed"
end
.endc
.end
