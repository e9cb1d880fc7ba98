* foycell-window trip points, fast mode

.param spd=1 slow=7
.include $ROOT/benches/trip.inc

.end
