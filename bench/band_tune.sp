* band mirror tuning bench

* swap tt.inc for ss.inc or ff.inc to run another corner
.include corner/tt.inc
.include ../build/kit/asap7sc7p5t_28_L.sp
.include ../spice/band.sp

.options method=trap

* supplies
vdd vdd 0 {vdd}
vband supply 0 {vdd}

* nbias from the bias block's diode
ibias vdd nbias dc 10u ac 1
Nbias nbias nbias 0 0 nmos_lvt nfin=4 l=40n asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07
Cw_nbias nbias 0 {wire_block_ff*1f}

* band controls, bands 0 7 0 4 6 5 7 3 1 2 0 1 for 40 ns each
* each source gives the complement of its leg enable because the kit inverter turns it over
vdrive1 drive1 0 dc 0 pwl(0 {vdd} 40n {vdd} 40.015n 0 80n 0 80.015n {vdd} 120n {vdd} 120.015n 0 400n 0 400.015n {vdd} 440n {vdd} 440.015n 0)
xdrive1 0 vdd drive1 g1 INVx1_ASAP7_75t_L
Cw_g1 g1 0 {wire_block_ff*1f}
vdrive2 drive2 0 dc 0 pwl(0 {vdd} 40n {vdd} 40.015n 0 80n 0 80.015n {vdd} 120n {vdd} 120.015n 0 320n 0 320.015n {vdd} 360n {vdd} 360.015n 0 400n 0 400.015n {vdd})
xdrive2 0 vdd drive2 g2 INVx1_ASAP7_75t_L
Cw_g2 g2 0 {wire_block_ff*1f}
vdrive3 drive3 0 dc 0 pwl(0 {vdd} 40n {vdd} 40.015n 0 80n 0 80.015n {vdd} 120n {vdd} 120.015n 0 320n 0 320.015n {vdd})
xdrive3 0 vdd drive3 g3 INVx1_ASAP7_75t_L
Cw_g3 g3 0 {wire_block_ff*1f}
vdrive4 drive4 0 dc 0 pwl(0 {vdd} 40n {vdd} 40.015n 0 80n 0 80.015n {vdd} 120n {vdd} 120.015n 0 280n 0 280.015n {vdd})
xdrive4 0 vdd drive4 g4 INVx1_ASAP7_75t_L
Cw_g4 g4 0 {wire_block_ff*1f}
vdrive5 drive5 0 dc 0 pwl(0 {vdd} 40n {vdd} 40.015n 0 80n 0 80.015n {vdd} 160n {vdd} 160.015n 0 280n 0 280.015n {vdd})
xdrive5 0 vdd drive5 g5 INVx1_ASAP7_75t_L
Cw_g5 g5 0 {wire_block_ff*1f}
vdrive6 drive6 0 dc 0 pwl(0 {vdd} 40n {vdd} 40.015n 0 80n 0 80.015n {vdd} 160n {vdd} 160.015n 0 200n 0 200.015n {vdd} 240n {vdd} 240.015n 0 280n 0 280.015n {vdd})
xdrive6 0 vdd drive6 g6 INVx1_ASAP7_75t_L
Cw_g6 g6 0 {wire_block_ff*1f}
vdrive7 drive7 0 dc 0 pwl(0 {vdd} 40n {vdd} 40.015n 0 80n 0 80.015n {vdd} 240n {vdd} 240.015n 0 280n 0 280.015n {vdd})
xdrive7 0 vdd drive7 g7 INVx1_ASAP7_75t_L
Cw_g7 g7 0 {wire_block_ff*1f}

* dac gates, 4 pf to vdd as a stand-in
Cdac vbp vdd 4p
Cw_vbp vbp 0 {wire_block_ff*1f}

xband supply 0 nbias g1 g2 g3 g4 g5 g6 g7 vbp band

.control
let supply_ua = vector(8)
let vbp_v = vector(8)
let headroom_mv = vector(8)
let step_ratio = vector(8)
let step_error_pct = vector(8)
let vsupply = vector(1)
let noise_total_uv = vector(1)
let noise_density_nv = vector(4)
let settle_ns = vector(12)*0 - 1
let step_mv = vector(12)*0
op
let vsupply[0] = v(vdd)

* static bands
foreach b 0 1 2 3 4 5 6 7
  foreach k 1 2 3 4 5 6 7
    if $k <= $b
      alter vdrive$k dc = 0
    else
      alter vdrive$k dc = $&vsupply
    end
  end
  op
  let supply_ua[$b] = -i(vband)*1e6
  let vbp_v[$b] = v(vbp)
  let headroom_mv[$b] = (v(vdd) - v(vbp))*1e3
end
foreach b 1 2 3 4 5 6 7
  let step_ratio[$b] = supply_ua[$b]/supply_ua[$b - 1]
  let step_error_pct[$b] = (step_ratio[$b]/1.215 - 1)*100
end

* noise on vbp at band 4
foreach k 1 2 3 4 5 6 7
  if $k <= 4
    alter vdrive$k dc = 0
  else
    alter vdrive$k dc = $&vsupply
  end
end
noise v(vbp) ibias dec 10 10k 200meg
let noise_total_uv[0] = onoise_total*1e6
setplot previous
let noise_density_nv[0] = onoise_spectrum[0]*1e9
let noise_density_nv[1] = onoise_spectrum[20]*1e9
let noise_density_nv[2] = onoise_spectrum[30]*1e9
let noise_density_nv[3] = onoise_spectrum[40]*1e9
setplot const

* band changes
* a 5 ps step gives the same settling times as 1 ps to within 0.01 ns
save vbp
tran 1p 480n 0 5p
foreach k 1 2 3 4 5 6 7 8 9 10 11
  let edge = $k*40e-9
  let before = edge - 0.1e-9
  let after = edge + 40e-9 - 0.1e-9
  meas tran start$k find v(vbp) at=$&before
  meas tran final$k find v(vbp) at=$&after
  let settle_error = abs(v(vbp) - final$k)/(0.01*abs(final$k - start$k))
  meas tran settled$k when settle_error=1 cross=last from=$&edge to=$&after
  let step_mv[$k] = (final$k - start$k)*1e3
  let settle_ns[$k] = (settled$k - edge)*1e9
end
setplot const
print supply_ua vbp_v headroom_mv
print step_ratio step_error_pct
echo band sequence 0 7 0 4 6 5 7 3 1 2 0 1
print step_mv settle_ns
echo noise at 10k 1meg 10meg 100meg, then 10k to 200meg
print noise_density_nv noise_total_uv
.endc

.end
