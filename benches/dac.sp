Newslew trim DAC: differential current at each of the 32 codes, DC
* The folding nodes sit at their operating voltage. Each code is its own operating point.

Vfa fold_a 0 {vdd - 0.25}
Vfb fold_b 0 {vdd - 0.25}
Vddl vddl 0 {vlogic}
Vss vss 0 0

* reference: 0.1 uA from VIN with the output resistance of a long PMOS source
Vsup sup 0 {vdd}
Iref sup ib_dac 0.1u
Rref sup ib_dac 1G

* trim inputs from logic levels through 1 kohm
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Rt0 t0 trim0 1k
Rt1 t1 trim1 1k
Rt2 t2 trim2 1k
Rt3 t3 trim3 1k
Rt4 t4 trim4 1k

* logic level for the control block
.csparam vhigh = {vlogic}

Xdac fold_a fold_b trim4 trim3 trim2 trim1 trim0 ib_dac vddl vss trim_dac

.control
set num_threads=1

* No transient fallback: an operating point that does not converge must stop the run with an error.
optran 1 1 1 0 0 0

let diff = vector(32)
let code = 0
while code < 32
  let bits = code
  let bit = 0
  while bit < 5
    let level = vhigh * (bits - 2 * floor(bits / 2))
    alter vt$&bit dc = $&level
    let bits = floor(bits / 2)
    let bit = bit + 1
  end
  op
  set point = $curplot
  setplot const
  let diff[code] = {$point}.vfb#branch - {$point}.vfa#branch
  let code = code + 1
end

* DNL of each step against the end-point LSB
let full_scale = diff[31] - diff[0]
let lsb = full_scale / 31
let dnl_max = 0
let code = 1
while code < 32
  let dnl = abs((diff[code] - diff[code - 1]) / lsb - 1)
  if dnl > dnl_max
    let dnl_max = dnl
  end
  let code = code + 1
end

let dnl_lsb = dnl_max
let full_scale_na = 1e9 * full_scale
let lsb_na = 1e9 * lsb
echo "dnl_lsb = $&dnl_lsb"
echo "full_scale_na = $&full_scale_na"
echo "lsb_na = $&lsb_na"

* transfer for the datasheet: the const plot has no scale, so the codes go in a plot of their own
setplot new
let dac_code = vector(32)
let diff_current = const.diff
wrdata dac.dat diff_current
.endc
.end
