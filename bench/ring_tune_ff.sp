* current-fed ring, frequency and vring against current at ff
.include corner/ff.inc
.include ../spice/ring.sp

.param iring=2.5m

* feed and ring
Iring 0 vring pwl(0 0 1n {iring})
Cw_vring vring 0 {wire_block_ff*1f}
Xring vring 0 p n ring

* outputs, 2 fF stands in for the buffer input
Cw_p p 0 {wire_block_ff*1f}
Cw_n n 0 {wire_block_ff*1f}
Cbuffer_p p 0 2f
Cbuffer_n n 0 2f

.options method=trap

* waveforms land in the working directory, so run it from a scratch folder
.control
set wr_singlescale
set wr_vecnames
echo "columns current freq_ghz vring swing cross_level duty_diff duty_p ripple stop"
foreach current 0.3m 0.4m 0.5m 0.6m 0.8m 1m 1.3m 1.6m 2m 2.2m 2.5m 2.8m 3.2m 4m 5m 6m 7m 8.5m 10m 12m
  alterparam iring=$current
  reset
  tran 1p 14n 0 1p

  * four periods of p-n after settling
  let diff = v(p) - v(n)
  meas tran edge_first when diff=0 rise=1 td=6n
  meas tran edge_fifth when diff=0 rise=5 td=6n
  meas tran fall when diff=0 fall=1 td=edge_first
  meas tran cross_level find v(p) when diff=0 rise=2 td=6n
  meas tran vring_avg avg v(vring) from=6n to=14n
  meas tran ripple pp v(vring) from=6n to=14n
  meas tran p_max max v(p) from=6n to=14n
  meas tran p_min min v(p) from=6n to=14n
  meas tran p_avg avg v(p) from=edge_first to=edge_fifth

  * single-ended duty about the mean, as an ac-coupled input sees it
  meas tran p_up when v(p)=$&p_avg rise=1 td=edge_first
  meas tran p_down when v(p)=$&p_avg fall=1 td=p_up

  let period = (edge_fifth - edge_first) / 4
  let freq_ghz = 1e-9 / period
  let duty_diff = (fall - edge_first) / period * 100
  let duty_p = (p_down - p_up) / period * 100
  let swing = p_max - p_min
  let stop = time[length(time) - 1]
  echo "row $current $&freq_ghz $&vring_avg $&swing $&cross_level $&duty_diff $&duty_p $&ripple $&stop"
  wrdata ring_tune_ff_{$current}.dat v(p) v(n) v(vring)
  rusage time
  destroy all
end
.endc

.end
