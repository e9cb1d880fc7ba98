* foycell-window trip points, fast mode

.param spd=1
.include $ROOT/benches/trip.inc

.end
