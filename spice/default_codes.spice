.param code180=1 code90=1 code45=1 code22=1 code11=1
