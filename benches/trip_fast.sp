* foycell-window trip points, fast mode

.param spd=1 slow=3.5
.include $ROOT/benches/trip.inc

.end
