* Behavioural oscillator and dividers for the settling run, fitted at the corner.
* The divided phase is carried as its advance on the ideal feedback edges, in
* picoseconds, so that the integrator holds a small number and the run never
* steps at 2 GHz. fb crosses half the supply, rising, where time plus the
* advance meets first_edge plus a whole reference period.

.subckt settle_oscillator vtune fb_source vdd vss
+ vlock=0.85 kvco=100e6 curvature=0 cvar=1p advance_ps=0 first_edge=2n period=10n nfref=2e9

* ADVANCE
badvance vss advance i = (time > 0 ? 1e12*(kvco*(v(vtune)-vlock) + curvature*(v(vtune)-vlock)*(v(vtune)-vlock))/nfref : 0)
cadvance advance vss 1
radvance advance vss 1e15

* FEEDBACK EDGES
* A 100 ps ramp, like the reference source's, so that both buffers delay alike.
bfb fb_source vss v = v(vdd)*max(0, min(1, 0.5 + 15.9155*sin(6.283185307*(time + 1e-12*v(advance) - first_edge)/period)))

* VARACTOR SHARE
cvar vtune vss {cvar}
.ends settle_oscillator
