* ==============================================================================
* sampler_garbled.spice  a wiring capacitor whose value cannot be read
* ==============================================================================
.subckt sampler TMP TMN VSS
Cw0   TMP  VSS  eight
.ends sampler
