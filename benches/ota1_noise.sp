OTA1 input-referred noise

* ngspice has no periodic noise analysis, so the model's sampled noise is an estimate
* built from this stationary noise in the charge-transfer phase.
.param vcmi=0.2 vcmo=0.26 kfb=1
Vcmo vcmo 0 {vcmo}
Vp1 p1 0 0
Vp2 p2 0 {vddd}
Vac acin 0 dc 0 ac 1
Vib2 ib2 0 {vdd}
VddA vdda_a 0 {vdd}
Iibiasa vdda_a ibiasa 10u
XBa ibiasa iba ib2 vdda_a 0 bias
XA inpa inna outpa outna vcmo p1 p2 iba vdda_a 0 ota1
CLpa outpa 0 7p
CLna outna 0 7p
Bfba fbxa 0 V = -{kfb}*(v(outpa)-v(outna))
Rfba fbxa fba 1G
Cfba fba 0 1
Binpa inpa 0 V = {vcmi} + 0.5*v(fba) + 0.5*v(acin)
Binna inna 0 V = {vcmi} - 0.5*v(fba) - 0.5*v(acin)
Ecma vcha 0 outpa 0 0.5
Ecmax vcsa vcha outna 0 0.5
Lsva xa.vc vcsa 1Meg

* rshunt and gmin stepping first, as in ota1_ac (the slow_cold operating point on the extraction)
.options rshunt=1e11 noopiter
.nodeset v(outpa)=0.26 v(outna)=0.26 v(xa.vc)=0.26

.control
noise v(outpa,outna) Vac dec 20 1k 1G
setplot noise1
* 20 points a decade from 1 kHz: points 40, 60 and 80 are 100 kHz, 1 MHz and 10 MHz
let ota1_noise_100k_nv = 1e9*inoise_spectrum[40]
let ota1_noise_1m_nv = 1e9*inoise_spectrum[60]
let ota1_noise_10m_nv = 1e9*inoise_spectrum[80]
echo "ota1_noise_100k_nv = $&ota1_noise_100k_nv"
echo "ota1_noise_1m_nv = $&ota1_noise_1m_nv"
echo "ota1_noise_10m_nv = $&ota1_noise_10m_nv"
set wr_singlescale
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
