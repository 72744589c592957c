limiter_ron: on-resistance of the prot33 limiter from 0.15 to 0.6 V with limbias on its gate

.include $ROOT/bench/fixtures.spice

* supplies
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}

* limiter gate bias
xbias vlim vddh vdd 0 limbias

* The sensor's 10 kOhm drives the pad from 50 mV above the level, and a second 10 kOhm
* draws the test current from inner to 50 mV below it, so the limiter sits at the level.
vlevel level 0 0.15
vabove source level 50m
vbelow level sink 50m
rsource source pad 10k
rsink inner sink 10k

xdut pad inner vlim vddh vdd 0 prot33

.control
dc vlevel 0.15 0.6 0.01
let current = (v(source) - v(pad)) / 10k
let ron_kohm = (v(xdut.mid) - v(inner)) / current / 1k
let worst = vecmax(ron_kohm)
let at_low = ron_kohm[0]
let at_high = ron_kohm[length(ron_kohm) - 1]
echo "ron_kohm = $&worst"
echo "ron_low_kohm = $&at_low"
echo "ron_high_kohm = $&at_high"
.endc
.end
