.param code180=2 code90=2 code45=1 code22=1 code11=1
