* pmos pair whose substrate has no port
.subckt pair DA DB GA GB S VDD
Cw0 DA__label5xn1 GB 2e-17
Cw1 DA untied_substrate 3e-17
.ends pair
