* runner test corner without a temperature
.param vtop=1.8
.option seed=1
