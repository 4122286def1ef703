* pumice_ladder block testbench: thresholds, string current, tap resistance and noise at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.include build/netlist/pumice_ladder.spice

* CORNERS
* The combined library has no slow or fast corner with moved resistors and capacitors. For ss_cold, load
* .lib ss and then include continuous/parameters_res_high.spice and continuous/parameters_cap_high.spice
* (the later values win), with vdd 1.62 and temp -40. For ff_hot, use ff, the _low files, 1.98 and 125.

* SUPPLIES
VDD VDD 0 {vdd}
VREF VREF 0 1.2
VSENSE VREF_0 VREF 0

* ONE LADDER PER CODE
* Each code has its own copy, so one operating point gives every threshold.
xladder0 VDD 0 VREF_0 0 0 TH_P_0 TH_N_0 pumice_ladder
xladder1 VDD 0 VREF 0 VDD TH_P_1 TH_N_1 pumice_ladder
xladder2 VDD 0 VREF VDD 0 TH_P_2 TH_N_2 pumice_ladder
xladder3 VDD 0 VREF VDD VDD TH_P_3 TH_N_3 pumice_ladder

* LATCH GATE LOADS
CLOAD_P0 TH_P_0 0 15f
CLOAD_N0 TH_N_0 0 15f
CLOAD_P1 TH_P_1 0 15f
CLOAD_N1 TH_N_1 0 15f
CLOAD_P2 TH_P_2 0 15f
CLOAD_N2 TH_N_2 0 15f
CLOAD_P3 TH_P_3 0 15f
CLOAD_N3 TH_N_3 0 15f

* IMPEDANCE PROBES
* Zero at DC. Each ladder copy is its own circuit behind the ideal VREF, so all probes run together.
IPROBE_N0 0 TH_N_0 dc 0 ac 1
IPROBE_P1 0 TH_P_1 dc 0 ac 1
IPROBE_P2 0 TH_P_2 dc 0 ac 1
IPROBE_P3 0 TH_P_3 dc 0 ac 1

* NOISE INPUT
* The noise command needs an AC input, and this one drives nothing so the AC probes stay clean.
VNOISE NOISE_IN 0 dc 0 ac 1
RNOISE NOISE_IN 0 1k

* TEMPERATURE READOUT
BKELVIN KELVIN 0 V=temper+273.15
RKELVIN KELVIN 0 1k

.control
set num_threads=1

* THRESHOLDS AND STRING CURRENT
op
let thr0_mv = 1000*(v(TH_P_0)-v(TH_N_0))
let thr1_mv = 1000*(v(TH_P_1)-v(TH_N_1))
let thr2_mv = 1000*(v(TH_P_2)-v(TH_N_2))
let thr3_mv = 1000*(v(TH_P_3)-v(TH_N_3))
let i_string_ua = -1e6*i(VSENSE)
let th_n_v = v(TH_N_0)
print thr0_mv thr1_mv thr2_mv thr3_mv i_string_ua th_n_v

* The TH_N tap's own resistance is 3 units against 57, from the string current.
let tap_kohm = 1.2/(60*i_string_ua*1e-6)*3*57/60/1000
let kelvin = v(KELVIN)
set tap_kohm = "$&tap_kohm"
set kelvin = "$&kelvin"

* SOURCE RESISTANCE
* TH_P must see the same resistance at every tap as TH_N.
ac lin 1 1k 1k
let z_th_n_kohm = real(v(TH_N_0))/1000
let gate_1v14_kohm = z_th_n_kohm - $tap_kohm
let z_th_p1_kohm = real(v(TH_P_1))/1000
let z_th_p2_kohm = real(v(TH_P_2))/1000
let z_th_p3_kohm = real(v(TH_P_3))/1000
print z_th_n_kohm z_th_p1_kohm z_th_p2_kohm z_th_p3_kohm gate_1v14_kohm

* NOISE
* At 1 kHz the gates carry no noise current into the zero tap, so its density should be the
* thermal noise of the string alone (3 units against 57). Silent poly resistors would read zero here.
noise v(xladder0.TAP0) VNOISE lin 1 1k 1k
let vn_tap_nv = 1e9*onoise_spectrum
let vn_tap_thermal_nv = 1e9*sqrt(4*1.380649e-23*$kelvin*$tap_kohm*1000)
print vn_tap_nv vn_tap_thermal_nv

noise v(TH_P_1, TH_N_1) VNOISE dec 10 1 10g
let vn_diff_uv = 1e6*onoise_total
print vn_diff_uv
.endc

.end
