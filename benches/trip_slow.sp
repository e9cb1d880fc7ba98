* foycell-window trip points, slow mode

.param spd=0
.include $ROOT/benches/trip.inc

.end
