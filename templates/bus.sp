haloop bus {{name}}
* written by haloop from templates/bus.sp
{{header}}
.options klu

* cells
{{cells}}

* supply
Vsupply vdd 0 {{vdd}}

* stimulus
{{stimulus}}

* drivers, receivers and loads
{{instances}}

* wires
{{wires}}

.tran {{step}} {{stop}}
{{measures}}
.end
