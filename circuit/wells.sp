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

* estimated wells of one bootstrap: the bottom-plate p-well in its deep n-well tub, and the
* top-plate n-well; k is the bootstrap's own scale
.subckt bootstrap_wells body top vdd vss k=1
xpwell body vdd well_pw_dnw area={14+8*k} perim={16+6*k}
xtub vss vdd well_sub_nw area={44+14*k} perim={28+8*k}
xnwell vss top well_sub_nw area={10+4*k} perim={14+4*k}
.ends bootstrap_wells

* both halves of a sampler of switch width w, with the bootstrap scale of the sampler
.subckt sampler_wells bodyp bodyn cbp cbn vdd vss w=4
xwp bodyp cbp vdd vss bootstrap_wells k={max(0.5,w/4)}
xwn bodyn cbn vdd vss bootstrap_wells k={max(0.5,w/4)}
.ends sampler_wells
