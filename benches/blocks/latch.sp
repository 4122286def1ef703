* pumice_latch block testbench: resolve time at 2 mV, each decision after the opposite one

* The trip point sits at the systematic offset with code 8 and CAL high, so +-2 mV about zero is the
* overdrive of the delay row, less the systematic offset.
.param vcm=1.15 overdrive=2m

VDD vdd 0 {vdd}
VSS vss 0 0
IBIAS vdd ibias {ibias}

* CLOCK
* A kit buffer of about the clock driver's strength drives CKI.
VCLK clk_src 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
XCLKBUF clk_src vss vss vdd vdd cki sky130_fd_sc_hd__clkbuf_8

* SENSE TAPS
* The sign alternates every cycle and changes in precharge, through 200 ohm each.
VALT alt 0 pulse({overdrive} {-overdrive} 4.5n 50p 50p 3.95n 8n)
BSNS_P src_p 0 v = {vcm} + 0.5 * v(alt)
BSNS_N src_n 0 v = {vcm} - 0.5 * v(alt)
RSNS_P src_p sns_p 200
RSNS_N src_n sns_n 200

* THRESHOLD NODES
* The zero threshold as the string gives it: 1.14 V behind about 4.9 kOhm and 3.6 pF on each node.
VTH th 0 1.14
XRTH_P th th_p vss sky130_fd_pr__res_high_po W=1.41 L=20 mult=1
XRTH_N th th_n vss sky130_fd_pr__res_high_po W=1.41 L=20 mult=1
XCTH_P0 th_p vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCTH_P1 th_p vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCTH_N0 th_n vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
XCTH_N1 th_n vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

* CODE
VTRIM3 trim3 0 {vdd}
VTRIM2 trim2 0 0
VTRIM1 trim1 0 0
VTRIM0 trim0 0 0
VCAL cal 0 {vdd}

XDUT vdd vss cki sns_p sns_n th_p th_n trim3 trim2 trim1 trim0 cal ibias lat_p lat_n pumice_latch

* NEXT STAGE
* The SR latch's input buffers.
XLOAD_P lat_p vss vss vdd vdd load_p sky130_fd_sc_hd__inv_1
XLOAD_N lat_n vss vss vdd vdd load_n sky130_fd_sc_hd__inv_1

.save v(cki) v(lat_p) v(lat_n) v(vdd)

.control
tran 5p 42n

* Cycles 0 to 3 let the threshold nodes settle from the operating point. A positive input pulls XP
* down first, so LAT_N falls. The resolve time is taken on the falling output alone, and a wrong or
* late decision is counted from the levels 1.5 ns after the clock edge.
meas tran supply find v(vdd) at=1n
let half = supply / 2
let errors = 0
let worst = 0
let n = 4
while n < 10
  let start = (2 + 4 * n - 0.5) * 1e-9
  let stop = start + 1.5e-9
  meas tran t_edge when v(cki)=$&half rise=1 td=$&start
  let late = t_edge + 1.5e-9
  meas tran lp find v(lat_p) at=$&late
  meas tran ln find v(lat_n) at=$&late
  if (n - 2 * floor(n / 2)) eq 0
    meas tran t_fall when v(lat_n)=$&half fall=1 td=$&t_edge
    if (ln gt half) | (lp lt half)
      let errors = errors + 1
      echo wrong decision in cycle $&n
    end
  else
    meas tran t_fall when v(lat_p)=$&half fall=1 td=$&t_edge
    if (lp gt half) | (ln lt half)
      let errors = errors + 1
      echo wrong decision in cycle $&n
    end
  end
  let resolve = t_fall - t_edge
  if resolve gt worst
    let worst = resolve
  end
  let n = n + 1
end
let tres_ns = worst * 1e9
print tres_ns
print errors
.endc

.end
