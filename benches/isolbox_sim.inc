* Simulation copy of the kit's isolbox (isolated p-well), its two diode subcircuits and their
* models, with the diodes' series resistors (rs) left out. Each rs left an inner node with no
* capacitance, on which the whole-modulator runs lost the time step at clock edges. The rs
* carry only the wells' leakage (femtoamperes here), so the junctions and their capacitances
* are the kit's. Included ahead of the kit's libraries, so that these definitions are the
* ones used and the kit's are ignored as redefinitions.
.subckt isolbox isosub NWell bn
.params
+l=3u
+w=3u
+aw=(w-2.1u)*(l-2.1u)
+pw=(w+l)*2-8*1.05u
+ab=(w*l)
+pb=(w+l)*2
+xd=0
+mf=1
+scaling=1e-6
+xds=xd/scaling
+pbs=pb/scaling
+abus=ab/(scaling*scaling)
+pws=pw/scaling
+aws=aw/(scaling*scaling)

xdpwdnw isosub NWell dpwdnw l='l' w='w'
+aw=aw
+pw=pw
+xd=xd
+mf=mf
+scaling=scaling
+xds=xds
+pws=pws
+aws=aws

xdnwpsub NWell bn ddnwpsub l='l' w='w'
+ab=ab
+pb=pb
+xd=xd
+mf=mf
+scaling=scaling
+xds=xds
+pbs=pbs
+abus=abus

.ends isolbox


.subckt dpwdnw isosub NWell
.params
+l=3u
+w=3u
+aw=(w-2.1u)*(l-2.1u)
+pw=(w+l)*2-8*1.05u
+xd=0
+mf=1
+scaling=1e-6
+xds=xd/scaling
+pws=pw/scaling
+aws=aw/(scaling*scaling)

dinner isosub NWell dinner_mod area=mf*aws pj=0
dinneredge isosub NWell dinneredge_mod area=mf*pws pj=mf*pws
dinrevl NWell isosub dinrevl_mod area=mf*aws pj=0
dinrevlside NWell isosub dinrevlside_mod area=mf*pws pj=0
dinrevh NWell isosub dinrevh_mod area=mf*aws pj=0
dincaparea isosub NWell dincaparea_mod area=mf*aws pj=mf*pws-3

.model dinner_mod d tnom=27 level=1 tlevc=0 tlev=2
+is=1.5e-19
+n=1.02
+ik=100e-9
+xti=1.9
+bv=9.7
+ibv=1e-12
+nbv=0.1
+tcv=-698.557e-6

.model dinrevl_mod d tnom=27 level=1 tlevc=0 tlev=2
+is=1e-18
+n=100
+xti=2200

.model dinrevlside_mod d tnom=27 level=1 tlevc=0 tlev=2
+is=10e-18
+n=100
+xti=2200

.model dinrevh_mod d tnom=27 level=1 tlevc=0 tlev=2
+is=3e-21
+n=30
+xti=700

.model dincaparea_mod d tnom=27 level=1 tlevc=0 tlev=2
+is=1e-25
+cj=967.2e-18
+cjsw=436e-18
+mj=0.3436
+mjsw=0.3234
+vj=0.7312
+php=0.7036

.model dinneredge_mod d tnom=27 level=1 tlevc=0 tlev=2
+is=3.89e-20
+jsw=7.239e-20
+n=1.01
+ik=3e-6
*+ikp=10e-6
+xti=1.529
+bv=9.7
+ibv=1e-12
+nbv=0.1
+tcv=-698.557e-6
+isr=20e-18
*+rsw=12e3

.ends dpwdnw


.subckt ddnwpsub NWell bn
.params
+l=3u
+w=3u
+ab=(w*l)
+pb=(w+l)*2
+xd=0
+mf=1
+scaling=1e-6
+xds=xd/scaling
+pbs=pb/scaling
+abus=ab/(scaling*scaling)

douter bn NWell dsub_mod area=mf*abus pj=0

.if (xds<0.6)
   douteredge0 bn NWell dsubedge0_mod area=mf*pbs pj=mf*pbs
.else
   douteredgexds bn NWell dsubedgexds_mod area=mf*pbs pj=mf*pbs
.endif

doutcapcorner bn NWell doutcapcorner_mod area=1.0e-10 pj=mf*14.4
doutcaparea bn NWell doutcaparea_mod area=mf*abus pj=mf*pbs

.model dsub_mod d tnom=27 level=1 tlevc=0 tlev=2
+is=4.052e-18
+n=1.01
+ik=1.023e-9
+xti=2.112
+bv=94.7
+nbv=6
+tcv=-422.386e-6
+isr=86e-18

.model dsubedge0_mod d tnom=27 level=1 tlevc=0 tlev=2
+is=4.052e-18
+n=1.01
+jsw=17.26e-18
+ik=1.023e-9
*+ikp=10.73e-9
+xti=2.112
+bv=13.54
+tcv=-747.415e-6
+isr=10e-18
+nbv=0.5

.model dsubedgexds_mod d tnom=27 level=1 tlevc=0 tlev=2
+is=4.052e-18
+n=1.01
+jsw=17.26e-18
+ik=1.023e-9
*+ikp=10.73e-9
+xti=2.112
+bv='(-11.70818-8.218455*xds+9.586918*ln(xds)+51.45397*sqrt(xds))'
+tcv=-980.73e-6
+nbv='5.452942+(0.4699715-5.452942)/((1+((xds/0.982607)**308.6349))**0.005495705)'
+isr=1e-16
*+rsw=16e3

.model doutcapcorner_mod d tnom=27 level=1 tlevc=0 tlev=2
+jsw=1e-25
+cjsw='(389.8354-784.332*xds+736.9852*(xds**1.33)-91.4155*xds*xds+5.388092*xds*xds*xds)*1e-18'
+mjsw='0.3029153+16.37804*xds-16.45657*(xds**0.9972906)'
+php='0.05502945+((0.51-0.05502945)/(1+((xds/1.059131)**7.087824)))'
+bv='(213.2898+(145-213.2898)/((1+(xds/0.9145351)**38.88081)**0.02169905))'
+nbv=200

.model doutcaparea_mod d tnom=27 level=1 tlevc=0 tlev=2
+is=1e-25
+cj=70.13e-18
+mj=0.3874
+vj=0.3357
+cjsw='(471.3008-320.939*xds+91.4155*xds*xds-5.388092*xds*xds*xds)*1e-18'
+mjsw='0.2842892-0.1665323*xds+0.06902971*xds*xds-0.004775717*xds*xds*xds'
+php='0.6372219-0.6615502*sqrt(xds)+0.2246224*xds-0.0005250178*xds*xds*xds'
+bv='(262.7082+((154.5533-262.7082)/(1+(xds/3.044691)**1.691568)))'
+nbv=200

.ends ddnwpsub
