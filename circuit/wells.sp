* well junctions of the isolated p-wells, the deep n-well tubs and the boosted n-wells

* The kit's pw2dn and ps2dn cards abort ngspice transients (their series resistance of 9e-10 Ohm,
* divided by the area, makes a near-singular node), so the cards below keep the kit's junction
* parameters, corner variables included, and leave rs and the breakdown out.

.subckt well_pw_dnw pwell dnwell area=1 perim=1
dj pwell dnwell pw_dnw area={area} pj={perim}
.model pw_dnw d level=3 tlevc=1 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-16*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348 cta=0.0016157 ctp=0.0008
+ tpb=0.0025003 tphp=0.001675 js=1.4693e-17 jsw=7.41e-18 n=1.0791 eg=1.17 xti=3.0 tref=30
.ends well_pw_dnw

.subckt well_sub_nw sub nwell area=1 perim=1
dj sub nwell sub_nw area={area} pj={perim}
.model sub_nw d level=3 tlevc=1 cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-16*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348 cta=0.0016157 ctp=0.0008
+ tpb=0.0025003 tphp=0.001675 js=6.1049e-17 jsw=8.1115e-16 n=1.0791 eg=1.17 xti=1.0 tref=30
.ends well_sub_nw
