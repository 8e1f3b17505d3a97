haloop cell {{name}}
* written by haloop from templates/cell.sp
{{header}}
.options {{options}}

* cell
{{cells}}

* supply and stimulus
Vsupply vdd 0 {{vdd}}
{{stimulus}}

* cell on a lumped load
{{instance}}
Cload out 0 {{load}}

.tran {{step}} {{stop}}
{{measures}}
.end
