* Integrator: OTA with its network of Cint, Coff, the output load and the reset switch
* The network is its own drawn cell, listed in the library. The loop bench instantiates the OTA and
* the network apart so that it can put its probe between them, so every device of the integrator
* other than the OTA belongs in the network.
.subckt integrator avdd avss vcm vg vint osc_hv rst rst_b ibias
xota avdd avss vg vcm vint ibias ota
xnetwork avdd avss vg vint osc_hv rst rst_b integrator_network
.ends integrator
