rc template
r1 a 0 {{r}}
c1 a 0 {{c}}
.tran 5p {{stop}}
.end
