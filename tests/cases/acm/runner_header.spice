* runner test corner
.param vtop=1.8
.option seed=1
.temp 27
