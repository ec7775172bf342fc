* Stand-in for integ1 without the kit: 1 kOhm resistors as switches, the drawn capacitors and an
* ideal amplifier, with the port list and inner nodes of the real cell. The OTA's CMFB nodes
* carry their flattened names (xota_cmc, xota_cmcref) as in the extracted netlist.
.param vdd=1.8 vddd=1.8

* SWITCHES
* The resistor makes all the noise. The behavioural conductance in series with it is noiseless
* and 1 mOhm when closed, so it opens or closes the path without adding noise of its own.
.subckt closes_high a b gate
rswitch a m 1k
bswitch m b i=v(m,b)*(v(gate) > 0.9 ? 1e3 : 1e-12)
.ends

.subckt closes_low a b gate
rswitch a m 1k
bswitch m b i=v(m,b)*(v(gate) < 0.9 ? 1e3 : 1e-12)
.ends

* AMPLIFIER
.subckt amplifier inp inn outp outn vcm vss cmc cmcref
eoutp outp vcm inp inn 1e4
eoutn outn vcm inn inp 1e4
vcmcref cmcref vss 0.9
rcmc cmc cmcref 1meg
.ends

* BIAS
.subckt bias ibias en vdda vss vbp vbpc vbnc vbn
rload ibias vss 100k
vp vbp vss 1.2
vpc vbpc vss 1.0
vnc vbnc vss 0.8
vn vbn vss 0.6
.ends

.subckt integ1 inp inn outp outn vgp vgn sp spb sn snb sz szb refp refn vcm vdda vss
+ vbp vbpc vbnc vbn ph1 ph1b ph1e ph2 ph2b ph2e rst rstb

* OTA
xota vgp vgn outp outn vcm vss xota_cmc xota_cmcref amplifier

* INPUT SAMPLING
csp tpp bsp 2p
xsinp inp bsp ph1 closes_high
xscmp vcm bsp ph2 closes_high
csn tpn bsn 2p
xsinn inn bsn ph1 closes_high
xscmn vcm bsn ph2 closes_high

* TRI-LEVEL DAC
cdp tpp bdp 2p
xdzp vcm bdp sz closes_high
xdpp refp bdp spb closes_low
xdnp refn bdp sn closes_high
cdn tpn bdn 2p
xdzn vcm bdn sz closes_high
xdpn refn bdn sp closes_high
xdnn refp bdn snb closes_low

* TOP PLATES
xtrp refn tpp ph1e closes_high
xtrn refn tpn ph1e closes_high
xtvp tpp vgn ph2e closes_high
xtvn tpn vgp ph2e closes_high

* INTEGRATING CAPACITORS
cip vgn outp 4p
cin vgp outn 4p

* RESET
xrgp refn vgp rst closes_high
xrgn refn vgn rst closes_high
xrop vcm outp rst closes_high
xron vcm outn rst closes_high

.ends
