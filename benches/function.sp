* foycell-window function: ramps in both modes, SPEED toggles, brown-out and hot-plug edges

.param spd0=0 spd1=0 tsw1=1 tsw2=2
.param rcell=1k rpin=1T
.param p00=2.7 th=0.5m p0=2.7 t0=0.6m t1=0.8m tm=100n p1=2.7 tend=1

.include $ROOT/benches/supply.inc

* logic inputs through their source impedance
vspeed spsrc 0 pwl(0 {vdd*spd0} {tsw1} {vdd*spd0} {tsw1+100n} {vdd*spd1} {tsw2} {vdd*spd1} {tsw2+100n} {vdd*spd0})
rspeed spsrc speed 1k

* cell: its open-circuit voltage behind 1 kOhm, from 2.7 V to 4.7 V and back at 100 mV/ms
vcell cell 0 pwl(0 2.7 1m 2.7 21m 4.7 41m 2.7 42m 2.7)
rcell cell vbat {rcell}

* pin driver for parking and edges, 100 ohm with 100 ns edges
vpin pinsrc 0 pwl(0 {p00} {th} {p00} {t0} {p0} {t1} {p0} {t1+tm} {p1} {tend} {p1})
rpin pinsrc vbat {rpin}

.include $ROOT/benches/fixture.inc

.control
set keep = "v(vdd) v(vbat) v(speed) v(a300) v(a425) v(a440) v(vref) v(xdut.tap300) v(xdut.tap425) v(xdut.tap440) v(xdut.ref425) v(xdut.ref440)"
save $keep
set wr_singlescale
set wr_vecnames

* ramps 2.7 to 4.7 V and back, slow then fast mode
alterparam spd0=0
alterparam spd1=0
reset
tran 1u 42m 0 4u
let half = mean(v(vdd))/2
set half = "$&half"
wrdata func_ramp_slow.txt $keep

* fast-mode ramp, whose trips start the finer search below
alterparam spd0=1
alterparam spd1=1
reset
tran 1u 42m 0 4u
foreach k 300 425 440
  let up = -1
  meas tran up find v(vbat) when v(a{$k})=$half rise=1
  let dn = -1
  meas tran dn find v(vbat) when v(a{$k})=$half fall=1
  set up{$k} = "$&up"
  set dn{$k} = "$&dn"
end
wrdata func_ramp_fast.txt $keep

* fast-mode trips again at 2 mV/ms, from 20 mV inside the ramp's trip to 10 mV past it,
* since the 100 mV/ms ramp lags by several mV
alterparam rcell=1T
alterparam rpin=100
alterparam th=0.6m
alterparam t0=0.7m
alterparam t1=0.9m
alterparam tm=15m
alterparam tend=16m
foreach k 300 425 440
  if $k = 300
    set cu = $up300
    set cd = $dn300
  end
  if $k = 425
    set cu = $up425
    set cd = $dn425
  end
  if $k = 440
    set cu = $up440
    set cd = $dn440
  end
  let far = $cd - 0.03
  let from = $cu - 0.02
  let to = $cu + 0.01
  alterparam p00 = $&far
  alterparam p0 = $&from
  alterparam p1 = $&to
  reset
  tran 1u 15.9m 0 5u
  let up = -1
  meas tran up find v(vbat) when v(a{$k})=$half rise=1
  set up{$k} = "$&up"
  let far = $cu + 0.03
  let from = $cd + 0.02
  let to = $cd - 0.01
  alterparam p00 = $&far
  alterparam p0 = $&from
  alterparam p1 = $&to
  reset
  tran 1u 15.9m 0 5u
  let dn = -1
  meas tran dn find v(vbat) when v(a{$k})=$half fall=1
  set dn{$k} = "$&dn"
end
echo "fine trips (V): $up300 $dn300 $up425 $dn425 $up440 $dn440"

* park at each centre and 5 mV inside each trip, in both output states, in fast mode;
* cases 1 to 4: centre from below, centre from above, below the upper trip, above the lower trip.
* SPEED falls at 2.3 ms and rises at 3.3 ms, and no output may move
alterparam spd0=1
alterparam spd1=0
alterparam tsw1=2.3m
alterparam tsw2=3.3m
alterparam th=0.5m
alterparam t0=0.55m
alterparam t1=0.6m
alterparam tm=1m
alterparam tend=4.3m
foreach k 300 425 440
  foreach case 1 2 3 4
    if $k = 300
      let up = $up300
      let dn = $dn300
    end
    if $k = 425
      let up = $up425
      let dn = $dn425
    end
    if $k = 440
      let up = $up440
      let dn = $dn440
    end
    let mid = (up + dn)/2
    if $case = 1
      let target = mid
      let start = mid - 0.06
    end
    if $case = 2
      let target = mid
      let start = mid + 0.06
    end
    if $case = 3
      let target = up - 0.005
      let start = target - 0.06
    end
    if $case = 4
      let target = dn + 0.005
      let start = target + 0.06
    end
    alterparam p00 = $&start
    alterparam p0 = $&start
    alterparam p1 = $&target
    reset
    tran 1u 4.3m 0 2u
    wrdata func_park_{$k}_{$case}.txt $keep
  end
end

* fast-mode brown-out, 4.40 V (reached from above) to 2.70 V, and hot-plug, 0 to 3.7 V
alterparam spd0=1
alterparam spd1=1
alterparam th=0.5m
alterparam t0=0.6m
alterparam t1=0.8m
alterparam tm=100n
alterparam tend=1.8m
alterparam p00=4.5
alterparam p0=4.4
alterparam p1=2.7
reset
tran 0.2u 1.8m 0 0.5u
wrdata func_edge_down.txt $keep
alterparam p00=0
alterparam p0=0
alterparam p1=3.7
reset
tran 0.2u 1.8m 0 0.5u
wrdata func_edge_up.txt $keep
.endc

.end
