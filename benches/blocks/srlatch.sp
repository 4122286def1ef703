* pumice_srlatch block testbench: propagation delay to OUT and decision errors, alternating decisions

* DRIVERS
* Each latch output is pulled up by its reset pfet and held by the cross-coupled pfets as in pumice_latch,
* and pulled down by an nfet. Its 600 ps gate ramp gives LAT_P and LAT_N a 10 to 90 % fall of about
* 100 ps at tt, the edge of the regenerating latch.
VDD vdd 0 {vdd}
VSS vss 0 0
VCK ck 0 pulse(0 {vdd} 2n 100p 100p 1.9n 4n)
VDEC_P dec_p 0 pulse(0 {vdd} 2.1n 600p 100p 1.1n 8n)
VDEC_N dec_n 0 pulse(0 {vdd} 6.1n 600p 100p 1.1n 8n)

XMRESET_P lat_p ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRESET_N lat_n ck vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHOLD_P lat_p lat_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHOLD_N lat_n lat_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPULL_P lat_p dec_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPULL_N lat_n dec_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DEVICE UNDER TEST
XDUT vdd vss lat_p lat_n q qb pumice_srlatch
XINV q vss vss vdd vdd out sky130_fd_sc_hd__inv_2

* NEXT STAGE
XCLKBUF ck vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4
XFLOP clk out vss vss vdd vdd flop_q sky130_fd_sc_hd__dfxtp_1
CLOAD out vss 10f

.save v(lat_p) v(lat_n) v(out) v(vdd)

.control
tran 5p 34n
meas tran supply find v(vdd) at=1n
let half = supply / 2
let errors = 0
let worst = 0
let n = 0
while n < 8
  let p_side = (n - 2 * floor(n / 2)) eq 0
  let start = (4 * n + 1.5) * 1e-9
  let settled = (4 * n + 3.9) * 1e-9
  let held = (4 * n + 5.9) * 1e-9
  meas tran out_settled find v(out) at=$&settled
  meas tran out_held find v(out) at=$&held
  if (out_settled gt half) eq p_side
    let errors = errors + 1
    echo wrong output after decision $&n
  end
  if (out_held gt half) eq p_side
    let errors = errors + 1
    echo output lost in reset after decision $&n
  end
  if n ge 1
    if p_side
      meas tran delay trig v(lat_p) val=$&half fall=1 td=$&start targ v(out) val=$&half fall=1 td=$&start
    else
      meas tran delay trig v(lat_n) val=$&half fall=1 td=$&start targ v(out) val=$&half rise=1 td=$&start
    end
    if delay gt worst
      let worst = delay
    end
  end
  let n = n + 1
end
let tpd_ns = worst * 1e9
print tpd_ns
print errors
.endc

.end
