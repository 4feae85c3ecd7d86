megref core: OTA loop of the drawn core opened at the OTA output
.include ../spice/megref_core.spice
.include ../spice/trim_network.spice
.include ../spice/startup.spice
.include ../spice/distribution.spice

vsup vdd 0 {vdd}

* Tian probe between the OTA output and vgp
xcore vdd 0 out vgp vbpc a rtop e7 sense su ref megref_core
vprobe out vgp dc 0 ac 0
iprobe 0 vgp dc 0 ac 0

* trim network, start-up and distribution around the core
xtrim vdd 0 a rtop e7 sense
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47
+ sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63
+ trim_network
xstartup vdd 0 pd pdb a su vgp vbpc startup
xdist vdd 0 pd pdb ref vbpc isrc0 isrc1 isnk0 isnk1 distribution
vpd pd 0 0

* outputs held at mid-rail
vo_isrc0 isrc0 0 {vdd / 2}
vo_isrc1 isrc1 0 {vdd / 2}
vo_isnk0 isnk0 0 {vdd / 2}
vo_isnk1 isnk1 0 {vdd / 2}

* wire loads between the core and its neighbours, as in the macro
cw_a a 0 40f
cw_rtop rtop 0 40f
cw_e7 e7 0 40f
cw_sense sense 0 60f
cw_vgp vgp 0 30f
cw_vbpc vbpc 0 60f
cw_su su 0 30f
cw_ref ref 0 80f

* select lines driven straight from the code, with no decoder
vsel0 sel0 0 {(code == 0) ? vdd : 0}
vsel1 sel1 0 {(code == 1) ? vdd : 0}
vsel2 sel2 0 {(code == 2) ? vdd : 0}
vsel3 sel3 0 {(code == 3) ? vdd : 0}
vsel4 sel4 0 {(code == 4) ? vdd : 0}
vsel5 sel5 0 {(code == 5) ? vdd : 0}
vsel6 sel6 0 {(code == 6) ? vdd : 0}
vsel7 sel7 0 {(code == 7) ? vdd : 0}
vsel8 sel8 0 {(code == 8) ? vdd : 0}
vsel9 sel9 0 {(code == 9) ? vdd : 0}
vsel10 sel10 0 {(code == 10) ? vdd : 0}
vsel11 sel11 0 {(code == 11) ? vdd : 0}
vsel12 sel12 0 {(code == 12) ? vdd : 0}
vsel13 sel13 0 {(code == 13) ? vdd : 0}
vsel14 sel14 0 {(code == 14) ? vdd : 0}
vsel15 sel15 0 {(code == 15) ? vdd : 0}
vsel16 sel16 0 {(code == 16) ? vdd : 0}
vsel17 sel17 0 {(code == 17) ? vdd : 0}
vsel18 sel18 0 {(code == 18) ? vdd : 0}
vsel19 sel19 0 {(code == 19) ? vdd : 0}
vsel20 sel20 0 {(code == 20) ? vdd : 0}
vsel21 sel21 0 {(code == 21) ? vdd : 0}
vsel22 sel22 0 {(code == 22) ? vdd : 0}
vsel23 sel23 0 {(code == 23) ? vdd : 0}
vsel24 sel24 0 {(code == 24) ? vdd : 0}
vsel25 sel25 0 {(code == 25) ? vdd : 0}
vsel26 sel26 0 {(code == 26) ? vdd : 0}
vsel27 sel27 0 {(code == 27) ? vdd : 0}
vsel28 sel28 0 {(code == 28) ? vdd : 0}
vsel29 sel29 0 {(code == 29) ? vdd : 0}
vsel30 sel30 0 {(code == 30) ? vdd : 0}
vsel31 sel31 0 {(code == 31) ? vdd : 0}
vsel32 sel32 0 {(code == 32) ? vdd : 0}
vsel33 sel33 0 {(code == 33) ? vdd : 0}
vsel34 sel34 0 {(code == 34) ? vdd : 0}
vsel35 sel35 0 {(code == 35) ? vdd : 0}
vsel36 sel36 0 {(code == 36) ? vdd : 0}
vsel37 sel37 0 {(code == 37) ? vdd : 0}
vsel38 sel38 0 {(code == 38) ? vdd : 0}
vsel39 sel39 0 {(code == 39) ? vdd : 0}
vsel40 sel40 0 {(code == 40) ? vdd : 0}
vsel41 sel41 0 {(code == 41) ? vdd : 0}
vsel42 sel42 0 {(code == 42) ? vdd : 0}
vsel43 sel43 0 {(code == 43) ? vdd : 0}
vsel44 sel44 0 {(code == 44) ? vdd : 0}
vsel45 sel45 0 {(code == 45) ? vdd : 0}
vsel46 sel46 0 {(code == 46) ? vdd : 0}
vsel47 sel47 0 {(code == 47) ? vdd : 0}
vsel48 sel48 0 {(code == 48) ? vdd : 0}
vsel49 sel49 0 {(code == 49) ? vdd : 0}
vsel50 sel50 0 {(code == 50) ? vdd : 0}
vsel51 sel51 0 {(code == 51) ? vdd : 0}
vsel52 sel52 0 {(code == 52) ? vdd : 0}
vsel53 sel53 0 {(code == 53) ? vdd : 0}
vsel54 sel54 0 {(code == 54) ? vdd : 0}
vsel55 sel55 0 {(code == 55) ? vdd : 0}
vsel56 sel56 0 {(code == 56) ? vdd : 0}
vsel57 sel57 0 {(code == 57) ? vdd : 0}
vsel58 sel58 0 {(code == 58) ? vdd : 0}
vsel59 sel59 0 {(code == 59) ? vdd : 0}
vsel60 sel60 0 {(code == 60) ? vdd : 0}
vsel61 sel61 0 {(code == 61) ? vdd : 0}
vsel62 sel62 0 {(code == 62) ? vdd : 0}
vsel63 sel63 0 {(code == 63) ? vdd : 0}

.nodeset v(a)=0.68 v(vgp)={vdd - 0.75} v(rtop)=0.75

.control
set num_threads=1
op
let released = 1
if v(xstartup.engage) gt 0.1
  let released = 0
end
if i(vo_isrc0) lt 5u
  let released = 0
end
let vgp_v = v(vgp)
echo "released = $&released"
echo "vgp_v = $&vgp_v"

* voltage injection, then current injection
alter vprobe acmag=1
ac dec 20 10 100meg
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 100meg

* loop gain from both injections
let tv = -ac1.v(out) / ac1.v(vgp)
let ti = -i(vprobe) / (1 + i(vprobe))
let loop_gain = (tv * ti - 1) / (tv + ti + 2)
let gain_db = db(loop_gain)
let phase = 180 / pi * cph(loop_gain)
meas ac unity_hz when gain_db=0
meas ac phase_unity find phase when gain_db=0
let pm = 180 + phase_unity
let unity_khz = unity_hz / 1000
echo "unity_khz = $&unity_khz"
echo "pm_deg = $&pm"
.endc
.end
