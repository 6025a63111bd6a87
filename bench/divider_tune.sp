divider ratio, speed and start-up sweep
.include corner/tt.inc
.include ../build/kit/asap7sc7p5t_28_L.sp
.include ../spice/divider.sp
* the dynamic flop nodes float at dc, so rshunt gives them a path to let the
* operating point converge whatever the clock phase
.options method=trap rshunt=1e9

.param fclk=3.2g period={1/fclk}
.param sel0=1 sel1=0
.param start1=0 start2=0 start3=0 starthalf=0

* supplies
Vdd vdd 0 {vdd}
Vdrive vdrive 0 {vdd}

* clock through a kit inverter, starting low
Vsource source 0 pulse({vdd} 0 0 15p 15p {period/2-15p} {period})
Xdrive 0 vdrive source clk INVx2_ASAP7_75t_L
Cclk clk 0 {wire_block_ff*1f}

* static ratio select
Vsel0 select0 0 {sel0*vdd}
Vsel1 select1 0 {sel1*vdd}
Rsel0 select0 s0 {1k*res_scale}
Rsel1 select1 s1 {1k*res_scale}

Xdivider vdd 0 clk s0 s1 div divb divider

* detector inputs
Cdiv div 0 {2f+wire_block_ff*1f}
Cdivb divb 0 {2f+wire_block_ff*1f}

* power-up state
.ic v(xdivider.q1)={start1*vdd} v(xdivider.q2)={start2*vdd} v(xdivider.q3)={start3*vdd}
.ic v(xdivider.half)={starthalf*vdd}

.control

* ratio and frequency sweep
foreach ratio 6 8 10
  foreach freq 1.0e9 3.2e9 5.3e9 6.6e9 10e9
    let n = $ratio
    let s0 = 0
    let s1 = 0
    if n = 8
      let s0 = 1
    end
    if n = 10
      let s1 = 1
    end
    alterparam sel0 = $&s0
    alterparam sel1 = $&s1
    alterparam fclk = $freq
    reset
    let tper = 1/$freq
    let tdiv = n*tper
    let tstop = 8.5*tdiv
    tran 1p $&tstop 0 1p
    meas tran supplyv avg v(vdd)
    let vh = 0.5*supplyv
    let vlow = 0.2*supplyv
    let vhigh = 0.8*supplyv
    let worst = 0
    let ok = 1
    let k = 3
    while k < 7
      let ka = k
      let kb = k + 1
      let ta = -1
      let tb = -1
      meas tran ta when v(div)=$&vh rise=$&ka
      meas tran tb when v(div)=$&vh rise=$&kb
      if ta < 0 or tb < 0
        let ok = 0
      end
      let err = abs((tb - ta)/tdiv - 1)
      if err > worst
        let worst = err
      end
      let ta = -1
      let tb = -1
      meas tran ta when v(div)=$&vlow rise=$&ka
      meas tran tb when v(div)=$&vhigh rise=$&kb
      if ta < 0 or tb < 0
        let ok = 0
      end
      let ta = -1
      let tb = -1
      meas tran ta when v(divb)=$&vh fall=$&ka
      meas tran tb when v(divb)=$&vh fall=$&kb
      if ta < 0 or tb < 0
        let ok = 0
      end
      let err = abs((tb - ta)/tdiv - 1)
      if err > worst
        let worst = err
      end
      let k = k + 1
    end
    if worst > 0.05
      let ok = 0
    end
    let first = -1
    let last = -1
    meas tran first when v(div)=$&vh rise=4
    meas tran last when v(div)=$&vh rise=7
    meas tran top max v(div) from=$&first to=$&last
    meas tran bottom min v(div) from=$&first to=$&last
    if top < 0.9*supplyv or bottom > 0.1*supplyv
      let ok = 0
    end
    let high = -1
    meas tran high when v(div)=$&vh fall=1 td=$&first
    let duty = (high - first)/tdiv
    let ckstart = -1
    meas tran ckstart when v(clk)=$&vh rise=1
    let delay = (first - ckstart) - floor((first - ckstart)/tper)*tper
    let cross = -1
    let early = first - tdiv/4
    meas tran cross when v(divb)=$&vh fall=1 td=$&early
    let skew = cross - first
    meas tran supply avg i(vdd) from=$&first to=$&last
    echo "result ratio=$ratio freq=$freq pass=$&ok period_error=$&worst delay=$&delay duty=$&duty skew=$&skew idd=$&supply"
  end
end

* start-up from forced states at 3.2 ghz
alterparam fclk = 3.2e9
foreach ratio 6 8 10
  foreach state 0 1 2 3 4 5 6 7
    let n = $ratio
    let s0 = 0
    let s1 = 0
    if n = 8
      let s0 = 1
    end
    if n = 10
      let s1 = 1
    end
    let code = $state
    let b1 = floor(code/4)
    let b2 = floor(code/2) - 2*b1
    let b3 = code - 2*floor(code/2)
    let bh = 1 - b2
    alterparam sel0 = $&s0
    alterparam sel1 = $&s1
    alterparam start1 = $&b1
    alterparam start2 = $&b2
    alterparam start3 = $&b3
    alterparam starthalf = $&bh
    reset
    let tper = 1/3.2e9
    let tdiv = n*tper
    let tstop = 7.5*tdiv
    tran 1p $&tstop 0 1p
    meas tran supplyv avg v(vdd)
    let vh = 0.5*supplyv
    let ok = 1
    let lastbad = 0
    let k = 1
    while k < 6
      let ka = k
      let kb = k + 1
      let ta = -1
      let tb = -1
      meas tran ta when v(div)=$&vh rise=$&ka
      meas tran tb when v(div)=$&vh rise=$&kb
      if ta < 0 or tb < 0
        let ok = 0
      end
      if abs((tb - ta)/tdiv - 1) > 0.05
        let lastbad = k
      end
      let k = k + 1
    end
    if lastbad > 3
      let ok = 0
    end
    let settled = lastbad + 1
    let first = -1
    meas tran first when v(div)=$&vh rise=$&settled
    let cycles = first/tper
    let code = $state
    echo "startup ratio=$ratio state=$&code pass=$&ok settled_rise=$&settled settled_cycles=$&cycles"
  end
end

rusage time
.endc
.end
