.param code180=1 code90=2 code45=1 code22=1 code11=1
