* Low voltage MOS models
* Device: SG13G2
.model nokit_nmos nmos level=1
