* Sense latch input-referred noise, an estimate from .noise in the integration phase
.include spice/sense_latch.spice

* The latch is a clocked circuit and ngspice has no periodic noise analysis, so we hold it where its
* noise is set: SAE high and both inputs at the reference, with the input pair's drains held near
* their early integration level through 200 ohm each, so the pair and the tail run saturated. The
* input-referred density in its white region, times the equivalent bandwidth 1/(2 T) of the pair's
* integration time T before regeneration takes over (we take 150 ps, the order of that phase at tt)
* gives the estimate. The sampling switch stays on, so its noise and the pin's are counted.
.option sparse

VDD vdd 0 {vdd}
VREF vref 0 0.2
VML ml 0 dc 0.2 ac 1
VARM arm 0 0
VSAE sae 0 {vdd}
XDUT ml vref sae arm match vdd 0 sense_latch

* early integration level of the pair's drains
VHOLD hold 0 0.5
RHOLDM xdut.ml_drain hold 200
RHOLDR xdut.ref_drain hold 200

.control
op
noise v(xdut.ml_drain, xdut.ref_drain) vml dec 20 1e6 1e10
setplot noise1
* white region from 100 MHz to 1 GHz
let density = inoise_spectrum
let white = mean(density[40,60])
let density_nv = 1e9 * white
let flicker_nv = 1e9 * density[0]
let sigma_uv = 1e6 * white / sqrt(2 * 150e-12)
echo "input_noise_density_nv = $&density_nv"
echo "flicker_at_1mhz_nv = $&flicker_nv"
echo "noise_sigma_uv = $&sigma_uv"
quit 0
.endc
.end
