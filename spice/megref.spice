* Megref top
.subckt megref vdd vss trim0 trim1 trim2 trim3 trim4 trim5 pd isrc0 isrc1 isnk0 isnk1
xbody vdd vss trim0 trim1 trim2 trim3 trim4 trim5 pd isrc0 isrc1 isnk0 isnk1 vgp vgp megref_body
.ends megref

* Megref body
* The OTA output and vgp leave on two pins, which megref joins, so that a testbench can open the loop.
.subckt megref_body vdd vss trim0 trim1 trim2 trim3 trim4 trim5 pd isrc0 isrc1 isnk0 isnk1 out vgp

* trim decode and network
xdecode vdd vss trim0 trim1 trim2 trim3 trim4 trim5
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47
+ sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63
+ trim_decode
xtrim vdd vss a rtop e7 sense
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31
+ sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43 sel44 sel45 sel46 sel47
+ sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59 sel60 sel61 sel62 sel63
+ trim_network

* core, start-up and outputs
xcore vdd vss out vgp vbpc a rtop e7 sense su ref megref_core
xstartup vdd vss pd pdb a su vgp vbpc startup
xdist vdd vss pd pdb ref vbpc isrc0 isrc1 isnk0 isnk1 distribution

* estimated wire loads between blocks
* The drawn blocks' own wiring comes from their extraction, so only the routes between blocks are
* estimated here, at about 0.1 fF/um of metal 2 and 3, until the top level is drawn.
cw_a a vss 40f
cw_rtop rtop vss 40f
cw_e7 e7 vss 40f
cw_sense sense vss 60f
cw_vgp vgp vss 30f
cw_vbpc vbpc vss 60f
cw_su su vss 30f
cw_ref ref vss 80f
cw_pd pd vss 20f
cw_pdb pdb vss 40f
cw_isrc0 isrc0 vss 50f
cw_isrc1 isrc1 vss 50f
cw_isnk0 isnk0 vss 50f
cw_isnk1 isnk1 vss 50f
.ends megref_body
