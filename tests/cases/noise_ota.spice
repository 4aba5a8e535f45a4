* ------------------------------------------------------------------------
* noise_ota.spice    single-pole OTA with a set input noise
* ------------------------------------------------------------------------
* Each output takes gm/2 of the differential input plus e into rout to vcm
* and cout, and gcm pulls the output common mode to vcm. The OTA is
* noiseless but for e, which sits inside the input capacitance like a
* device's own noise. For .noise, e is gain times the noise of a 1 kOhm
* resistor carrying 1 mA, 4kT 1k + kf/f in V2/Hz. For a transient, e is the
* source vplay, which a test sets to a played sequence.

.param fixture_gm    = 20m
.param fixture_rout  = 100k
.param fixture_cout  = 0.2p
.param fixture_cin   = 1p
.param fixture_gcm   = 20m
.param fixture_gain  = 0
.param fixture_kf    = 0

.model fixture_generator r(kf={fixture_kf} af=2)

.subckt hpf1_ota inp inn outp outn vcm ibias ck1 ck1b ck2 ck2b vdd vss
bp    vss   outp  i = 'fixture_gm/2*(v(inp) - v(inn) + fixture_gain*(v(gen) - 1) + v(play))'
bn    vss   outn  i = '-fixture_gm/2*(v(inp) - v(inn) + fixture_gain*(v(gen) - 1) + v(play))'
bcp   vss   outp  i = 'fixture_gcm*(v(vcm) - (v(outp)+v(outn))/2)'
bcn   vss   outn  i = 'fixture_gcm*(v(vcm) - (v(outp)+v(outn))/2)'
rp    outp  vcm   {fixture_rout} noisy=0
rn    outn  vcm   {fixture_rout} noisy=0
cop   outp  vss   {fixture_cout}
con   outn  vss   {fixture_cout}
cip   inp   vss   {fixture_cin}
cin   inn   vss   {fixture_cin}
ccmc  cmc   vss   1p
rib   ibias vss   20k noisy=0

* input noise
igen  vss   gen   dc 1m
rgen  gen   vss   1k fixture_generator
vplay play  vss   dc 0
.ends
