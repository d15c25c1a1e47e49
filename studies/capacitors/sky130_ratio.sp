* SKY130 MIM unit pairs at the typical corner, nominal and 40 mismatch samples
.lib sky130.lib.spice tt_mm

* UNIT SIDES
* Two units across the 10 um pitch, the 4 x 4 um unit of the first estimate, one unit across
.param side1 = 3.52
.param side2 = 4.0
.param side3 = 8.52
.csparam side1 = 'side1'
.csparam side2 = 'side2'
.csparam side3 = 'side3'

* PAIRS
XA1 a1 0 sky130_fd_pr__cap_mim_m3_1 w={side1} l={side1}
XB1 b1 0 sky130_fd_pr__cap_mim_m3_1 w={side1} l={side1}
XA2 a2 0 sky130_fd_pr__cap_mim_m3_1 w={side2} l={side2}
XB2 b2 0 sky130_fd_pr__cap_mim_m3_1 w={side2} l={side2}
XA3 a3 0 sky130_fd_pr__cap_mim_m3_1 w={side3} l={side3}
XB3 b3 0 sky130_fd_pr__cap_mim_m3_1 w={side3} l={side3}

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
alterparam MC_MM_SWITCH = 0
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
alterparam MC_MM_SWITCH = 1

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
