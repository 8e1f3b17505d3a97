rc template
r1 a 0 {{r}}
.tran 5p {{stop}}
.control
run
.endc
.end
