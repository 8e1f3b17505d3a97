haloop linear {{name}}
* written by haloop from templates/linear.sp
.options klu

* step through the linear driver
Vin in 0 PWL(0 0 {{start}} 0 {{end}} {{vdd}})
Rdriver in {{near}} {{driver}}

* the victim's ladder
{{wires}}
Cload {{far}} 0 {{load}}

.tran 1p {{stop}}
.meas tran delay trig v(in) val={{half}} rise=1 targ v({{far}}) val={{half}} rise=LAST
.end
