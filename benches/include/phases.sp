* SUPPLY AND PHASES
* Sources with real edges, in the phase generator's order: each inverted phase leads its phase
* on both edges, PH1E falls 0.4 ns ahead of PH1, and the two phases do not overlap.
VDD vdd 0 {vdd}
VPH1 ph1gen 0 pulse(0 {vdd} 2n 0.2n 0.2n 47.8n 100n)
VPH1B ph1bgen 0 pulse({vdd} 0 1.8n 0.2n 0.2n 47.8n 100n)
VPH1E ph1egen 0 pulse(0 {vdd} 2n 0.2n 0.2n 47.4n 100n)
VPH2 ph2gen 0 pulse(0 {vdd} 50.8n 0.2n 0.2n 50.4n 100n)
VPH2B ph2bgen 0 pulse({vdd} 0 50.6n 0.2n 0.2n 50.4n 100n)
RPH1 ph1gen ph1 50
RPH1B ph1bgen ph1b 50
RPH1E ph1egen ph1e 50
RPH2 ph2gen ph2 50
RPH2B ph2bgen ph2b 50
CWPH1 ph1 0 10f ; phase routes, wire estimate
CWPH1B ph1b 0 10f
CWPH1E ph1e 0 10f
CWPH2 ph2 0 10f
CWPH2B ph2b 0 10f
