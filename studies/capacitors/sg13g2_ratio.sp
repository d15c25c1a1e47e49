* SG13G2 MIM unit pairs at the typical corner, nominal and 40 mismatch samples
.lib cornerCAP.lib cap_typ_mismatch

* UNIT SIDES
* Two units across the 10 um pitch, the 4 x 4 um unit of the first estimate, one unit across
.param side1 = 3.56
.param side2 = 4.0
.param side3 = 8.56
.csparam side1 = 'side1'
.csparam side2 = 'side2'
.csparam side3 = 'side3'

* PAIRS
XA1 a1 0 cap_cmim w={side1 * 1u} l={side1 * 1u}
XB1 b1 0 cap_cmim w={side1 * 1u} l={side1 * 1u}
XA2 a2 0 cap_cmim w={side2 * 1u} l={side2 * 1u}
XB2 b2 0 cap_cmim w={side2 * 1u} l={side2 * 1u}
XA3 a3 0 cap_cmim w={side3 * 1u} l={side3 * 1u}
XB3 b3 0 cap_cmim w={side3 * 1u} l={side3 * 1u}

* DRIVE
VA1 a1 0 dc 0 ac 1
VB1 b1 0 dc 0 ac 1
VA2 a2 0 dc 0 ac 1
VB2 b2 0 dc 0 ac 1
VA3 a3 0 dc 0 ac 1
VB3 b3 0 dc 0 ac 1

.control
set num_threads=1

* NOMINAL
alterparam cap_cmim mm_ok = 0
mc_source
ac lin 1 1meg 1meg
let omega = 2 * pi * real(frequency)
foreach pair 1 2 3
  let side = side$pair
  let ca = -imag(i(va$pair)) / omega * 1e15
  let cb = -imag(i(vb$pair)) / omega * 1e15
  echo nominal $&side $&ca $&cb
end
destroy all
alterparam cap_cmim mm_ok = 1

* SAMPLES
* The netlist is parsed again for every seed, because each instance draws its
* mismatch while the netlist is expanded.
set seed = 1
while $seed <= 40
  setseed $seed
  mc_source
  ac lin 1 1meg 1meg
  let omega = 2 * pi * real(frequency)
  foreach pair 1 2 3
    let side = side$pair
    let ca = -imag(i(va$pair)) / omega * 1e15
    let cb = -imag(i(vb$pair)) / omega * 1e15
    let deviation = (ca / cb - 1) * 1e6
    echo sample $seed $&side $&ca $&cb $&deviation
  end
  destroy all
  let next = $seed + 1
  set seed = "$&next"
end
.endc

.end
