* megref distribution mirrors

.subckt distribution vdd vss pd pdb ref vbpc isrc0 isrc1 isnk0 isnk1

* pMOS cascode bias
* The self-cascode sets vbpc at a cascode VSG plus a mirror VSD below vdd and starts from the
* resistor alone, so it has no zero state. A start-up pull-down on vbpc only raises its current.
xbp1 pmid vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core mirror VSD 0.16 at ss to 0.29 at ff
xbp2 vbpc vbpc pmid vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ density of a core cascode
xrp1 vbpc rp1 vss sky130_fd_pr__res_high_po w=0.35 l=520 $ 2 Mohm in four, 0.5 uA at tt
xrp2 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l=520
xrp3 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.35 l=520
xrp4 rp3 rp4 vss sky130_fd_pr__res_high_po w=0.35 l=520
* cut at the vss end in power-down, so vbpc rises to vdd and the pMOS cascodes are off
xhp rp4 pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 3 kohm on, 0.15 % of the string

* nMOS cascode bias
* cut at the vdd end in power-down, so vbnc falls to vss and the nMOS cascodes are off
xhn rn0 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 6 kohm on, 0.3 % of the string
xrn1 rn0 rn1 vss sky130_fd_pr__res_high_po w=0.35 l=520 $ 2 Mohm in four, 0.5 uA at tt
xrn2 rn1 rn2 vss sky130_fd_pr__res_high_po w=0.35 l=520
xrn3 rn2 rn3 vss sky130_fd_pr__res_high_po w=0.35 l=520
xrn4 rn3 vbnc vss sky130_fd_pr__res_high_po w=0.35 l=520
xbn1 vbnc vbnc nmid vss sky130_fd_pr__nfet_01v8 w=1.25 l=2 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ density of an nMOS cascode
xbn2 nmid vbnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror VDS 0.15 at ss to 0.23 at ff

* nMOS reference, 2 uA
xnr ns ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit, gm/ID 15 at 2 uA
xnrc ref vbnc ns vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gm/ID 18, VDSsat under 0.15
* Clamp ref to vss in power-down. Its 1,280 um2 of gate would otherwise empty through the
* reference diode as 1/t and leave the sinks on for several us.
xhr ref pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sink 0
xk0a k0 ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ five units, sigma 0.30 % against the copy
xk0b k0 ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk0c k0 ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk0d k0 ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk0e k0 ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk0c0 isnk0 vbnc k0 vss sky130_fd_pr__nfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ reference cascode density at 10 uA

* sink 1
xk1a k1 ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ five units, sigma 0.30 % against the copy
xk1b k1 ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk1c k1 ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk1d k1 ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk1e k1 ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xk1c0 isnk1 vbnc k1 vss sky130_fd_pr__nfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ reference cascode density at 10 uA

* nMOS copy to the pMOS reference
xcpa cp ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ five units, matches the sinks
xcpb cp ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcpc cp ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcpd cp ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcpe cp ref vss vss sky130_fd_pr__nfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcpc0 pg vbnc cp vss sky130_fd_pr__nfet_01v8 w=25 l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ reference cascode density at 10 uA

* pMOS reference, 10 uA
xpra pr pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ six units, gm/ID 16, sigma 0.35 % against a source
xprb pr pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58
xprc pr pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58
xprd pr pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpre pr pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58
xprf pr pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58
xprc0 pg vbpc pr vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ core cascode density, so vbpc serves
* Clamp pg to vdd in power-down, for the same reason on 4,320 um2 of gate.
xhs pg pdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* source 0
xs0a s0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ six units, gm/ID 16, sigma 0.35 % against the reference
xs0b s0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs0c s0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs0d s0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs0e s0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs0f s0 pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs0c0 isrc0 vbpc s0 vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ core cascode density, so vbpc serves

* source 1
xs1a s1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ six units, gm/ID 16, sigma 0.35 % against the reference
xs1b s1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs1c s1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs1d s1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs1e s1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs1f s1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=6 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs1c0 isrc1 vbpc s1 vdd sky130_fd_pr__pfet_01v8_lvt w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58 $ core cascode density, so vbpc serves

.ends
