* pair with a capacitor that names a model
.subckt pair DA DB GA GB S VSS
Cw0 DA GB cmodel 2e-17
.ends pair
