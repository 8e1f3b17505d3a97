haloop loop {{name}}
* written by haloop from templates/loop.sp

* supply, an ac short
Vsupply vdd 0 0

* drive
{{drive}}

* wires, series elements only
{{wires}}

* ngspice cannot save vr() and vi() by name, and without a save it keeps nothing
.save all
* find at= interpolates and fails on a sweep of one point, so the frequency is the middle of three
.ac lin 3 {{start}} {{stop}}
.meas ac resistance find vr({{node}}) at={{frequency}}
.meas ac reactance find vi({{node}}) at={{frequency}}
.end
