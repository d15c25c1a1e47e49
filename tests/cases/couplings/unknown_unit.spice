* pair with a capacitance in a unit that is not known
.subckt pair DA DB GA GB S VSS
Cw0 DA GB 20aF
.ends pair
