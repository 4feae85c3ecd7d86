* megref distribution mirrors

.subckt distribution vdd vss pd pdb ref vbpc isrc0 isrc1 isnk0 isnk1

* pMOS cascode bias
* The self-cascode sets vbpc at a cascode VSG plus a mirror VSD below vdd and starts from the
* resistor alone, so it has no zero state. A start-up pull-down on vbpc only raises its current.
xbp1 pmid vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ core mirror VSD 0.16 at ss to 0.29 at ff
xbp2 vbpc vbpc pmid vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ density of a core cascode
* Both strings are drawn as sixteen straight bars joined on li. Every bar brings its own head (718 ohm
* at w = 0.35 in the kit's model), so a bar is 129.25 um long and four bars match one 520 um resistor
* within 0.02 % at tt.
xrp1 vbpc rp1 vss sky130_fd_pr__res_high_po w=0.35 l=129.25 $ 2.07 Mohm in sixteen bars as drawn, 0.5 uA at tt
xrp2 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrp3 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrp4 rp3 rp4 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrp5 rp4 rp5 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrp6 rp5 rp6 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrp7 rp6 rp7 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrp8 rp7 rp8 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrp9 rp8 rp9 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrp10 rp9 rp10 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrp11 rp10 rp11 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrp12 rp11 rp12 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrp13 rp12 rp13 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrp14 rp13 rp14 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrp15 rp14 rp15 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrp16 rp15 rp16 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
* cut at the vss end in power-down, so vbpc rises to vdd and the pMOS cascodes are off
xhp rp16 pdb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 3 kohm on, 0.15 % of the string

* nMOS cascode bias
* cut at the vdd end in power-down, so vbnc falls to vss and the nMOS cascodes are off
xhn rn0 pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 6 kohm on, 0.3 % of the string
xrn1 rn0 rn1 vss sky130_fd_pr__res_high_po w=0.35 l=129.25 $ 2.07 Mohm in sixteen bars as drawn, 0.5 uA at tt
xrn2 rn1 rn2 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrn3 rn2 rn3 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrn4 rn3 rn4 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrn5 rn4 rn5 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrn6 rn5 rn6 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrn7 rn6 rn7 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrn8 rn7 rn8 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrn9 rn8 rn9 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrn10 rn9 rn10 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrn11 rn10 rn11 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrn12 rn11 rn12 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrn13 rn12 rn13 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrn14 rn13 rn14 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrn15 rn14 rn15 vss sky130_fd_pr__res_high_po w=0.35 l=129.25
xrn16 rn15 vbnc vss sky130_fd_pr__res_high_po w=0.35 l=129.25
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
