.subckt dac_ladder c0 c1 c2 c3 c4 c5 c6 vhi vlo vctl vdd vss

* junctions from the layout rules: nfin fin pitches of 27 nm by the 34 nm gate spacing, perimeter less the gate edge

* code buffers
Ninvn0 cb0 c0 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the small tap switches
Ninvp0 cb0 c0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the small tap switches
Nbufn0 ct0 cb0 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the small tap switches
Nbufp0 ct0 cb0 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the small tap switches
Ninvn1 cb1 c1 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the small tap switches
Ninvp1 cb1 c1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the small tap switches
Nbufn1 ct1 cb1 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the small tap switches
Nbufp1 ct1 cb1 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the small tap switches
Ninvn2 cb2 c2 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the small tap switches
Ninvp2 cb2 c2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the small tap switches
Nbufn2 ct2 cb2 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the small tap switches
Nbufp2 ct2 cb2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the small tap switches
Ninvn3 cb3 c3 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the small tap switches
Ninvp3 cb3 c3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the small tap switches
Nbufn3 ct3 cb3 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the small tap switches
Nbufp3 ct3 cb3 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the small tap switches
Ninvn4 cb4 c4 vss vss nmos_lvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ drives the wide coarse switches
Ninvp4 cb4 c4 vdd vdd pmos_lvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ drives the wide coarse switches
Nbufn4 ct4 cb4 vss vss nmos_lvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ drives the wide coarse switches
Nbufp4 ct4 cb4 vdd vdd pmos_lvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ drives the wide coarse switches
Ninvn5 cb5 c5 vss vss nmos_lvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ drives the wide coarse switches
Ninvp5 cb5 c5 vdd vdd pmos_lvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ drives the wide coarse switches
Nbufn5 ct5 cb5 vss vss nmos_lvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ drives the wide coarse switches
Nbufp5 ct5 cb5 vdd vdd pmos_lvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ drives the wide coarse switches
Ninvn6 cb6 c6 vss vss nmos_lvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ drives the wide coarse switches
Ninvp6 cb6 c6 vdd vdd pmos_lvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ drives the wide coarse switches
Nbufn6 ct6 cb6 vss vss nmos_lvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ drives the wide coarse switches
Nbufp6 ct6 cb6 vdd vdd pmos_lvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ drives the wide coarse switches

* coarse string
rcoarse0 vlo coarse1 {200*res_scale}
rcoarse1 coarse1 coarse2 {200*res_scale}
rcoarse2 coarse2 coarse3 {200*res_scale}
rcoarse3 coarse3 coarse4 {200*res_scale}
rcoarse4 coarse4 coarse5 {200*res_scale}
rcoarse5 coarse5 coarse6 {200*res_scale}
rcoarse6 coarse6 coarse7 {200*res_scale}
rcoarse7 coarse7 vhi {200*res_scale}

* bottom segment select
Nnbottom1_0_0 vlo cb4 bottom1_0 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Npbottom1_0_0 vlo ct4 bottom1_0 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nnbottom1_0_1 coarse1 ct4 bottom1_0 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Npbottom1_0_1 coarse1 cb4 bottom1_0 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nnbottom1_1_0 coarse2 cb4 bottom1_1 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Npbottom1_1_0 coarse2 ct4 bottom1_1 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nnbottom1_1_1 coarse3 ct4 bottom1_1 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Npbottom1_1_1 coarse3 cb4 bottom1_1 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nnbottom1_2_0 coarse4 cb4 bottom1_2 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Npbottom1_2_0 coarse4 ct4 bottom1_2 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nnbottom1_2_1 coarse5 ct4 bottom1_2 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Npbottom1_2_1 coarse5 cb4 bottom1_2 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nnbottom1_3_0 coarse6 cb4 bottom1_3 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Npbottom1_3_0 coarse6 ct4 bottom1_3 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nnbottom1_3_1 coarse7 ct4 bottom1_3 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Npbottom1_3_1 coarse7 cb4 bottom1_3 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nnbottom2_0_0 bottom1_0 cb5 bottom2_0 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Npbottom2_0_0 bottom1_0 ct5 bottom2_0 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nnbottom2_0_1 bottom1_1 ct5 bottom2_0 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Npbottom2_0_1 bottom1_1 cb5 bottom2_0 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nnbottom2_1_0 bottom1_2 cb5 bottom2_1 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Npbottom2_1_0 bottom1_2 ct5 bottom2_1 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nnbottom2_1_1 bottom1_3 ct5 bottom2_1 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Npbottom2_1_1 bottom1_3 cb5 bottom2_1 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nnbottom3_0 bottom2_0 cb6 fine_bottom vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Npbottom3_0 bottom2_0 ct6 fine_bottom vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nnbottom3_1 bottom2_1 ct6 fine_bottom vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Npbottom3_1 bottom2_1 cb6 fine_bottom vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step

* top segment select
Nntop1_0_0 coarse1 cb4 top1_0 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nptop1_0_0 coarse1 ct4 top1_0 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nntop1_0_1 coarse2 ct4 top1_0 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nptop1_0_1 coarse2 cb4 top1_0 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nntop1_1_0 coarse3 cb4 top1_1 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nptop1_1_0 coarse3 ct4 top1_1 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nntop1_1_1 coarse4 ct4 top1_1 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nptop1_1_1 coarse4 cb4 top1_1 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nntop1_2_0 coarse5 cb4 top1_2 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nptop1_2_0 coarse5 ct4 top1_2 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nntop1_2_1 coarse6 ct4 top1_2 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nptop1_2_1 coarse6 cb4 top1_2 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nntop1_3_0 coarse7 cb4 top1_3 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nptop1_3_0 coarse7 ct4 top1_3 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nntop1_3_1 vhi ct4 top1_3 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nptop1_3_1 vhi cb4 top1_3 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nntop2_0_0 top1_0 cb5 top2_0 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nptop2_0_0 top1_0 ct5 top2_0 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nntop2_0_1 top1_1 ct5 top2_0 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nptop2_0_1 top1_1 cb5 top2_0 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nntop2_1_0 top1_2 cb5 top2_1 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nptop2_1_0 top1_2 ct5 top2_1 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nntop2_1_1 top1_3 ct5 top2_1 vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nptop2_1_1 top1_3 cb5 top2_1 vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nntop3_0 top2_0 cb6 fine_top vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nptop3_0 top2_0 ct6 fine_top vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nntop3_1 top2_1 ct6 fine_top vss nmos_slvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step
Nptop3_1 top2_1 cb6 fine_top vdd pmos_lvt l=20n nfin=64 asej=5.88e-14 adej=5.88e-14 psej=1.8e-06 pdej=1.8e-06 $ carries the fine string current, drop kept under a tenth of a step

* fine string
rhalfbottom fine_bottom fine0 {810*res_scale}
rfine0 fine0 fine1 {2500*res_scale}
rfine1 fine1 fine2 {2500*res_scale}
rfine2 fine2 fine3 {2500*res_scale}
rfine3 fine3 fine4 {2500*res_scale}
rfine4 fine4 fine5 {2500*res_scale}
rfine5 fine5 fine6 {2500*res_scale}
rfine6 fine6 fine7 {2500*res_scale}
rfine7 fine7 fine8 {2500*res_scale}
rfine8 fine8 fine9 {2500*res_scale}
rfine9 fine9 fine10 {2500*res_scale}
rfine10 fine10 fine11 {2500*res_scale}
rfine11 fine11 fine12 {2500*res_scale}
rfine12 fine12 fine13 {2500*res_scale}
rfine13 fine13 fine14 {2500*res_scale}
rfine14 fine14 fine15 {2500*res_scale}
rhalftop fine15 fine_top {810*res_scale}

* tap select
Nntap1_0_0 fine0 cb3 tap1_0 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap1_0_0 fine0 ct3 tap1_0 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap1_0_1 fine8 ct3 tap1_0 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap1_0_1 fine8 cb3 tap1_0 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap1_1_0 fine1 cb3 tap1_1 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap1_1_0 fine1 ct3 tap1_1 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap1_1_1 fine9 ct3 tap1_1 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap1_1_1 fine9 cb3 tap1_1 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap1_2_0 fine2 cb3 tap1_2 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap1_2_0 fine2 ct3 tap1_2 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap1_2_1 fine10 ct3 tap1_2 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap1_2_1 fine10 cb3 tap1_2 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap1_3_0 fine3 cb3 tap1_3 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap1_3_0 fine3 ct3 tap1_3 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap1_3_1 fine11 ct3 tap1_3 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap1_3_1 fine11 cb3 tap1_3 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap1_4_0 fine4 cb3 tap1_4 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap1_4_0 fine4 ct3 tap1_4 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap1_4_1 fine12 ct3 tap1_4 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap1_4_1 fine12 cb3 tap1_4 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap1_5_0 fine5 cb3 tap1_5 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap1_5_0 fine5 ct3 tap1_5 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap1_5_1 fine13 ct3 tap1_5 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap1_5_1 fine13 cb3 tap1_5 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap1_6_0 fine6 cb3 tap1_6 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap1_6_0 fine6 ct3 tap1_6 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap1_6_1 fine14 ct3 tap1_6 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap1_6_1 fine14 cb3 tap1_6 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap1_7_0 fine7 cb3 tap1_7 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap1_7_0 fine7 ct3 tap1_7 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap1_7_1 fine15 ct3 tap1_7 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap1_7_1 fine15 cb3 tap1_7 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap2_0_0 tap1_0 cb2 tap2_0 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap2_0_0 tap1_0 ct2 tap2_0 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap2_0_1 tap1_4 ct2 tap2_0 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap2_0_1 tap1_4 cb2 tap2_0 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap2_1_0 tap1_1 cb2 tap2_1 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap2_1_0 tap1_1 ct2 tap2_1 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap2_1_1 tap1_5 ct2 tap2_1 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap2_1_1 tap1_5 cb2 tap2_1 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap2_2_0 tap1_2 cb2 tap2_2 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap2_2_0 tap1_2 ct2 tap2_2 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap2_2_1 tap1_6 ct2 tap2_2 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap2_2_1 tap1_6 cb2 tap2_2 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap2_3_0 tap1_3 cb2 tap2_3 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap2_3_0 tap1_3 ct2 tap2_3 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap2_3_1 tap1_7 ct2 tap2_3 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap2_3_1 tap1_7 cb2 tap2_3 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap3_0_0 tap2_0 cb1 tap3_0 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap3_0_0 tap2_0 ct1 tap3_0 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap3_0_1 tap2_2 ct1 tap3_0 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap3_0_1 tap2_2 cb1 tap3_0 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap3_1_0 tap2_1 cb1 tap3_1 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap3_1_0 tap2_1 ct1 tap3_1 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap3_1_1 tap2_3 ct1 tap3_1 vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap3_1_1 tap2_3 cb1 tap3_1 vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap4_0 tap3_0 cb0 tap vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap4_0 tap3_0 ct0 tap vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nntap4_1 tap3_1 ct0 tap vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance
Nptap4_1 tap3_1 cb0 tap vdd pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ no dc current, sized for the filter resistance

* dither filter
rfilter tap vctl {30k*res_scale}
cfilter vctl vss {1.35p*cap_scale}

cw_cb0 cb0 vss {0.15f*wire_scale*cap_scale}
cw_cb1 cb1 vss {0.15f*wire_scale*cap_scale}
cw_cb2 cb2 vss {0.15f*wire_scale*cap_scale}
cw_cb3 cb3 vss {0.15f*wire_scale*cap_scale}
cw_cb4 cb4 vss {0.15f*wire_scale*cap_scale}
cw_cb5 cb5 vss {0.15f*wire_scale*cap_scale}
cw_cb6 cb6 vss {0.15f*wire_scale*cap_scale}
cw_ct0 ct0 vss {0.15f*wire_scale*cap_scale}
cw_ct1 ct1 vss {0.15f*wire_scale*cap_scale}
cw_ct2 ct2 vss {0.15f*wire_scale*cap_scale}
cw_ct3 ct3 vss {0.15f*wire_scale*cap_scale}
cw_ct4 ct4 vss {0.15f*wire_scale*cap_scale}
cw_ct5 ct5 vss {0.15f*wire_scale*cap_scale}
cw_ct6 ct6 vss {0.15f*wire_scale*cap_scale}
cw_coarse1 coarse1 vss {0.15f*wire_scale*cap_scale}
cw_coarse2 coarse2 vss {0.15f*wire_scale*cap_scale}
cw_coarse3 coarse3 vss {0.15f*wire_scale*cap_scale}
cw_coarse4 coarse4 vss {0.15f*wire_scale*cap_scale}
cw_coarse5 coarse5 vss {0.15f*wire_scale*cap_scale}
cw_coarse6 coarse6 vss {0.15f*wire_scale*cap_scale}
cw_coarse7 coarse7 vss {0.15f*wire_scale*cap_scale}
cw_bottom1_0 bottom1_0 vss {0.15f*wire_scale*cap_scale}
cw_bottom1_1 bottom1_1 vss {0.15f*wire_scale*cap_scale}
cw_bottom1_2 bottom1_2 vss {0.15f*wire_scale*cap_scale}
cw_bottom1_3 bottom1_3 vss {0.15f*wire_scale*cap_scale}
cw_bottom2_0 bottom2_0 vss {0.15f*wire_scale*cap_scale}
cw_bottom2_1 bottom2_1 vss {0.15f*wire_scale*cap_scale}
cw_fine_bottom fine_bottom vss {0.15f*wire_scale*cap_scale}
cw_top1_0 top1_0 vss {0.15f*wire_scale*cap_scale}
cw_top1_1 top1_1 vss {0.15f*wire_scale*cap_scale}
cw_top1_2 top1_2 vss {0.15f*wire_scale*cap_scale}
cw_top1_3 top1_3 vss {0.15f*wire_scale*cap_scale}
cw_top2_0 top2_0 vss {0.15f*wire_scale*cap_scale}
cw_top2_1 top2_1 vss {0.15f*wire_scale*cap_scale}
cw_fine_top fine_top vss {0.15f*wire_scale*cap_scale}
cw_fine0 fine0 vss {0.15f*wire_scale*cap_scale}
cw_fine1 fine1 vss {0.15f*wire_scale*cap_scale}
cw_fine2 fine2 vss {0.15f*wire_scale*cap_scale}
cw_fine3 fine3 vss {0.15f*wire_scale*cap_scale}
cw_fine4 fine4 vss {0.15f*wire_scale*cap_scale}
cw_fine5 fine5 vss {0.15f*wire_scale*cap_scale}
cw_fine6 fine6 vss {0.15f*wire_scale*cap_scale}
cw_fine7 fine7 vss {0.15f*wire_scale*cap_scale}
cw_fine8 fine8 vss {0.15f*wire_scale*cap_scale}
cw_fine9 fine9 vss {0.15f*wire_scale*cap_scale}
cw_fine10 fine10 vss {0.15f*wire_scale*cap_scale}
cw_fine11 fine11 vss {0.15f*wire_scale*cap_scale}
cw_fine12 fine12 vss {0.15f*wire_scale*cap_scale}
cw_fine13 fine13 vss {0.15f*wire_scale*cap_scale}
cw_fine14 fine14 vss {0.15f*wire_scale*cap_scale}
cw_fine15 fine15 vss {0.15f*wire_scale*cap_scale}
cw_tap1_0 tap1_0 vss {0.15f*wire_scale*cap_scale}
cw_tap1_1 tap1_1 vss {0.15f*wire_scale*cap_scale}
cw_tap1_2 tap1_2 vss {0.15f*wire_scale*cap_scale}
cw_tap1_3 tap1_3 vss {0.15f*wire_scale*cap_scale}
cw_tap1_4 tap1_4 vss {0.15f*wire_scale*cap_scale}
cw_tap1_5 tap1_5 vss {0.15f*wire_scale*cap_scale}
cw_tap1_6 tap1_6 vss {0.15f*wire_scale*cap_scale}
cw_tap1_7 tap1_7 vss {0.15f*wire_scale*cap_scale}
cw_tap2_0 tap2_0 vss {0.15f*wire_scale*cap_scale}
cw_tap2_1 tap2_1 vss {0.15f*wire_scale*cap_scale}
cw_tap2_2 tap2_2 vss {0.15f*wire_scale*cap_scale}
cw_tap2_3 tap2_3 vss {0.15f*wire_scale*cap_scale}
cw_tap3_0 tap3_0 vss {0.15f*wire_scale*cap_scale}
cw_tap3_1 tap3_1 vss {0.15f*wire_scale*cap_scale}
cw_tap tap vss {0.15f*wire_scale*cap_scale}
.ends
