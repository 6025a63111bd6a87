output buffer tuning bench, duty cycle, supply current and input capacitance
* the corner is set by the first include (tt.inc, ss.inc or ff.inc)
.include corner/tt.inc
.include ../build/kit/asap7sc7p5t_28_L.sp
.include ../spice/buffer.sp
.options method=trap

.param freq=3.2e9 period={1/freq} edge=25p swing=0.4 rsource=2k

* supplies
Vdd vdd 0 {vdd}
Vddload vddload 0 {vdd}
Vhalf half 0 {vdd/2}

* ring outputs
* each source starts at mid-swing so that the coupling capacitors begin at their average charge
Vsrcp srcp 0 PWL(0 {swing/2} {edge/2} {swing} {period/2-edge/2} {swing} {period/2+edge/2} 0 {period-edge/2} 0 {period+edge/2} {swing}) r={edge/2} ac 1
Vsrcn srcn 0 PWL(0 {swing/2} {edge/2} 0 {period/2-edge/2} 0 {period/2+edge/2} {swing} {period-edge/2} {swing} {period+edge/2} 0) r={edge/2}
Rsrcp srcp ringp {rsource}
Rsrcn srcn ringn {rsource}
Cwp ringp 0 {wire_block_ff*1f}
Cwn ringn 0 {wire_block_ff*1f}
Vsensep ringp inp 0
Vsensen ringn inn 0

Xbuffer vdd 0 inp inn out buffer

* loads
Cwout out 0 {wire_block_ff*1f}
Cdivider out 0 1.5f
Xroot 0 vddload out root BUFx12f_ASAP7_75t_L
Croot root 0 5f

.control
set noaskquit
let settle = 5e-9

foreach f 2.4e9 3.2e9 4.0e9
  alterparam freq=$f
  reset
  let fr = $f
  let tstop = settle + 10/fr
  tran 1p $&tstop 0 1p

  * duty over the first and the eighth cycle after settling
  meas tran rise1 when v(out)=v(half) rise=1 td=$&settle
  meas tran fall1 when v(out)=v(half) fall=1 td=rise1
  meas tran rise2 when v(out)=v(half) rise=2 td=$&settle
  meas tran rise8 when v(out)=v(half) rise=8 td=$&settle
  meas tran fall8 when v(out)=v(half) fall=1 td=rise8
  meas tran rise9 when v(out)=v(half) rise=9 td=$&settle
  let duty_first = 100*(fall1-rise1)/(rise2-rise1)
  let duty = 100*(fall8-rise8)/(rise9-rise8)
  let fout = 1/(rise9-rise8)

  * supply current over eight cycles
  meas tran idd avg i(Vdd) from=rise1 to=rise9
  let power = -idd*mean(v(vdd))

  * charge drawn at inp over one rising input edge
  meas tran tinput when v(inp)=0.2 rise=1 td=$&settle
  let tlow = tinput - 0.25/fr
  let thigh = tinput + 0.25/fr
  meas tran qin integ i(Vsensep) from=$&tlow to=$&thigh
  meas tran vlow find v(inp) at=$&tlow
  meas tran vhigh find v(inp) at=$&thigh
  let cin_switching = qin/(vhigh-vlow)

  echo "freq $f duty_first $&duty_first duty $&duty fout $&fout power $&power cin_switching $&cin_switching"
end

* small-signal input capacitance at the bias point
ac lin 1 3.2e9 3.2e9
let cin_bias = imag(i(Vsensep)/v(inp))/(2*pi*3.2e9)
echo "cin_bias $&cin_bias"
.endc
.end
