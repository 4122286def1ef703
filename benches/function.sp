* pumice function: the whole macro at 250 MHz, untrimmed, 20 mV either side of each threshold

* Code 8 is untrimmed. Each THR block is 13 cycles, and its first 5 are not judged because the
* threshold filter is still settling after the step.
.param vcm=1.15

VDD vdd 0 {vdd}
VSS vss 0 0
VREF vref 0 {vref}
IBIAS vdd ibias {ibias}

* clock: first rising edge at 2 ns, 4 ns period, 50 ps source edges into a kit clock buffer
VCLK clk_src 0 pulse(0 {vdd} 2n 50p 50p 1.95n 4n)
XCLKBUF clk_src vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* sense: block threshold (stair) plus +-20 mV alternating every cycle (alt), split about vcm
VSTAIR stair 0 pwl(0 0 52.5n 0 52.55n 20m 104.5n 20m 104.55n 40m 156.5n 40m 156.55n 60m)
VALT alt 0 pulse(20m -20m 4.5n 50p 50p 3.95n 8n)
BSNS_P src_p 0 v = {vcm} + 0.5 * (v(stair) + v(alt))
BSNS_N src_n 0 v = {vcm} - 0.5 * (v(stair) + v(alt))
RSNS_P src_p sns_p 200
RSNS_N src_n sns_n 200

* threshold code: block b has THR = b
VTHR0 thr0 0 pwl(0 0 52.5n 0 52.55n {vdd} 104.5n {vdd} 104.55n 0 156.5n 0 156.55n {vdd})
VTHR1 thr1 0 pwl(0 0 104.5n 0 104.55n {vdd})

* untrimmed: code 8, CAL low
VTRIM3 trim3 0 {vdd}
VTRIM2 trim2 0 0
VTRIM1 trim1 0 0
VTRIM0 trim0 0 0
VCAL cal 0 0

XDUT vdd vss clk sns_p sns_n vref ibias thr1 thr0 trim3 trim2 trim1 trim0 cal out pumice

* next stage
XFLOP clk out vss vss vdd vdd flop_q sky130_fd_sc_hd__dfxtp_1
CLOAD out vss 10f

.include $ROOT/spice/pumice.spice

.save v(out) v(vdd) v(xdut.th_p) v(xdut.th_n)
* KLU takes about a sixth off each transient step
.options klu

.control
tran 10p 210n

* A failed meas keeps the last value, so each one starts from a level that no waveform reaches, and the
* figure is not printed at all when one fails.
let errors = 0
let failed = 0
let n = 0
while n < 52
  let slot = n - 13 * floor(n / 13)
  if slot ge 5
    let t = (2 + 4 * (n + 1) - 0.1) * 1e-9
    let d_out = -100
    let d_vdd = -100
    meas tran d_out find v(out) at=$&t
    meas tran d_vdd find v(vdd) at=$&t
    if (d_out lt -10) | (d_vdd lt -10)
      let failed = failed + 1
      echo no level of OUT or VDD in cycle $&n
    end
    let high = d_out gt (d_vdd / 2)
    let expect = (n - 2 * floor(n / 2)) eq 0
    if high ne expect
      let errors = errors + 1
      echo wrong decision in cycle $&n
    end
  end
  if slot eq 12
    let edge = (2 + 4 * n) * 1e-9
    let th_p = -100
    let th_n = -100
    meas tran th_p find v(xdut.th_p) at=$&edge
    meas tran th_n find v(xdut.th_n) at=$&edge
    if (th_p lt -10) | (th_n lt -10)
      let failed = failed + 1
      echo no threshold level in cycle $&n
    end
    let th_mv = (th_p - th_n) * 1e3
    print th_mv
  end
  let n = n + 1
end
print failed
if failed eq 0
  print errors
end
.endc

.end
