OPAL sensing chain noise at the comparator input

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Vsense sense 0 {vdd}
Iref vdd iref 100u
XBIAS vdd 0 iref g vcas vbd vdrv opal_bias
Cg g 0 1p

* INPUT
* OUTN is held by an ideal source at its tt operating point in opal_top, so only the chain's own
* devices are counted. The LNA's noise near 2.4 GHz, which the detector folds down, is outside a
* linear noise analysis.
Vs outn 0 dc 1.33 ac 1
Cmixn outn 0 300f
Rroute outn outnd 2.8
Croute outnd 0 2.65f

* CHAIN
* sample A tracks, so VA carries the gain stage's output through its switch
XDET vdd 0 outnd vbd sense drain opal_det
XGAIN vdd 0 drain vdd 0 va vb opal_gain

.control
set num_threads=1
echo "temperature $temp C"
op
print v(vdd) v(va)

* NOISE
* Two successive samples are 50 to 100 ns apart, so noise below 1 MHz is common to both and
* drops out of the difference. The tracking sample's own RC (about 3.4 ns) closes the band well
* below the 10 GHz end.
noise v(va) vs dec 20 1e6 1e10
setplot noise2
let noise_uv = 1e6 * onoise_total
print noise_uv
.endc

.end
