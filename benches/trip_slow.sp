* foycell-window trip points, slow mode

.param spd=0 slow=4
.include $ROOT/benches/trip.inc

.end
