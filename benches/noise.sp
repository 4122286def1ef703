* pumice noise: input-referred rms noise of the integration phase, from .noise and a transient for t_int

.param vcm=1.15

* The solver is named because KLU breaks .noise.
.options sparse

VDD vdd 0 {vdd}
VSS vss 0 0
VREF vref 0 {vref}
IBIAS vdd ibias {ibias}

* CLOCK
* The transient starts from the pulse (low), but the operating point of .noise takes the dc value, which
* holds CKI high and the tails on.
VCLK clk_src 0 dc {vdd} pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
XCLKBUF clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* SENSE INPUT
VDIFF diff 0 dc 0 ac 1
BSNS_P src_p 0 v = {vcm} + 0.5 * v(diff)
BSNS_N src_n 0 v = {vcm} - 0.5 * v(diff)
RSNS_P src_p sns_p 200
RSNS_N src_n sns_n 200

* MACRO AT THR 0, CODE 8, CAL LOW, WITH ITS LOAD
XDUT vdd vss clk sns_p sns_n vref ibias vss vss vdd vss vss vss vss out pumice
XFLOP clk out vss vss vdd vdd flop_q sky130_fd_sc_hd__dfxtp_1
CLOAD out vss 10f

* BIAS OF THE DECISION
* The 1e6 H inductors hold the drain nodes and the regenerative stage's outputs at DC and are open across
* the noise band. Their series resistors are 1e15 ohm (open) for the transient and 1 ohm for .noise, and
* noisy=0 keeps them silent.
VXP xp_bias 0 {vdd}
LXP xp_bias xp_hold 1e6
RXP xp_hold xdut.xlatch.xp 1e15 noisy=0
VXN xn_bias 0 {vdd}
LXN xn_bias xn_hold 1e6
RXN xn_hold xdut.xlatch.xn 1e15 noisy=0
VRP rp_bias 0 0
LRP rp_bias rp_hold 1e6
RRP rp_hold xdut.xlatch.regen_p 1e15 noisy=0
VRN rn_bias 0 0
LRN rn_bias rn_hold 1e6
RRN rn_hold xdut.xlatch.regen_n 1e15 noisy=0
* The feed switches' gates are held low too, so that both feed switches conduct at the balanced point,
* as they do until the stage has decided.
VGP gp_bias 0 0
LGP gp_bias gp_hold 1e6
RGP gp_hold xdut.xlatch.gate_p 1e15 noisy=0
VGN gn_bias 0 0
LGN gn_bias gn_hold 1e6
RGN gn_hold xdut.xlatch.gate_n 1e15 noisy=0

.include $ROOT/spice/pumice.spice

.control

* INTEGRATION TIME
* t_int runs from CKI crossing half VDD to the commit of the regenerative stage, when its outputs are a
* tenth of VDD apart. Code 8 with CAL low puts half an LSB of input on the latch, so it commits.
save xdut.cki xdut.xlatch.xp xdut.xlatch.xn xdut.xlatch.regen_p xdut.xlatch.regen_n vdd
tran 5p 4n
let half = v(vdd)[0] / 2
let split_level = v(vdd)[0] / 10
let split = abs(v(xdut.xlatch.regen_p) - v(xdut.xlatch.regen_n))
meas tran t_clock when v(xdut.cki)=$&half rise=1
meas tran t_commit when split=$&split_level rise=1
let t_int = t_commit - t_clock
meas tran v_xp find v(xdut.xlatch.xp) at=$&t_commit
meas tran v_xn find v(xdut.xlatch.xn) at=$&t_commit
meas tran v_rp find v(xdut.xlatch.regen_p) at=$&t_commit
meas tran v_rn find v(xdut.xlatch.regen_n) at=$&t_commit
let v_drain = (v_xp + v_xn) / 2
let v_regen = (v_rp + v_rn) / 2
let t_int_ns = 1e9 * t_int
let f_band = 1 / (2 * t_int)
set f_band = "$&f_band"
print t_int_ns

* NOISE OF THE WHOLE DECISION
* The drain nodes and the regenerative stage sit at their balanced point at commit, so the output, the
* difference of the stage's outputs, carries the input pairs, the trim units, the string and the stage's
* own devices. Left to the NAND gates at this bias, the feed switches were nearly off and the
* input-referred figure read 1e5 to 1e7 mV, so their gates are held low. The band runs from 1 kHz to the equivalent
* bandwidth 1/(2 t_int), so flicker noise slower than 1 kHz counts as offset drift. One point per
* summary keeps each device's share for the string check.
alter vxp dc = $&v_drain
alter vxn dc = $&v_drain
alter vrp dc = $&v_regen
alter vrn dc = $&v_regen
alter rxp = 1
alter rxn = 1
alter rrp = 1
alter rrn = 1
alter rgp = 1
alter rgn = 1
save all
noise v(xdut.xlatch.regen_p, xdut.xlatch.regen_n) vdiff dec 10 1k $f_band 1
let vn_mv = 1e3 * inoise_total

* STRING CHECK
* Silent poly resistors would read exactly zero here.
let string = 0
let unit = 1
while unit le 60
  set index = "$&unit"
  let string = string + inoise_total_r.xdut.xladder.xrstring{$index}.rbody^2 + inoise_total_r.xdut.xladder.xrstring{$index}.rhead^2
  let unit = unit + 1
end
let vn_string_uv = 1e6 * sqrt(string)
print vn_string_uv
if vn_string_uv > 0 and vn_mv > 0
  print vn_mv
else
  echo no vn_mv: the string made no noise or the noise analysis returned nothing
end
.endc

.end
