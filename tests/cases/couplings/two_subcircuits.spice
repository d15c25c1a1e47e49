* two subcircuits
.subckt pair DA DB GA GB S VSS
Cw0 DA GB 2e-17
.ends pair
.subckt other DA GB
Cw0 DA GB 2e-17
.ends other
