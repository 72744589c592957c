resistor_noise: thermal noise of a res_high_po, against 4kTR

* a 45 um res_high_po, as Rz, fed with 1 uA
xr top 0 0 sky130_fd_pr__res_high_po_1p41 l=45
idrive 0 top dc 1u ac 1

* KLU returns no noise analysis, so the default sparse solver is used here
.options sparse

.control
op
let resistance = v(top) / 1u
echo "resistance_ohm = $&resistance"
noise v(top) idrive lin 10 1k 10k
setplot noise1
let density = mean(onoise_spectrum)
echo "density_v = $&density"
.endc
.end
