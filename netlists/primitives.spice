* primitives: one of each device generator, drawn by python3 -m duibias.layout.primitives
* written by hand from the generator's calls, apart from the layout
.subckt primitives cb ct ha hb ib0 ib1 ic0 ic1 mc mg mp nd ng pd pg ra rb sa sb vdd vdda vp vss

* fingered MOS, the PMOS with dummies and a well tie
XN1 nd ng vss vss sg13_lv_nmos w=4u l=0.13u ng=4 pre_layout=1
XP1 pd pg vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 pre_layout=1

* poly resistors in series segments
XRP1 ra rp1 vss rppd w=0.5u l=2u
XRP2 rp1 rp2 vss rppd w=0.5u l=2u
XRP3 rp2 rb vss rppd w=0.5u l=2u
XRS1 sa rs1 vss rsil w=0.5u l=3u
XRS2 rs1 rs2 vss rsil w=0.5u l=3u
XRS3 rs2 rs3 vss rsil w=0.5u l=3u
XRS4 rs3 sb vss rsil w=0.5u l=3u
XRH1 ha rh1 vss rhigh w=0.5u l=5u
XRH2 rh1 rh2 vss rhigh w=0.5u l=5u
XRH3 rh2 rh3 vss rhigh w=0.5u l=5u
XRH4 rh3 hb vss rhigh w=0.5u l=5u

* MIM capacitor, top plate first
XC1 ct cb cap_cmim w=10u l=10u

* mirror row D A B D
XA ib0 mg vdda vdda sg13_lv_pmos w=4u l=1u ng=2 pre_layout=1
XB ib1 mg vdda vdda sg13_lv_pmos w=4u l=1u ng=2 pre_layout=1

* mirror row D A a B b D on two gate lines, its dummies tied in poly pieces
XTA ic0 mp vp vp sg13_lv_pmos w=4u l=1u ng=2 pre_layout=1
XTAC ic0 mc vp vp sg13_lv_pmos w=4u l=1u ng=2 pre_layout=1
XTB ic1 mp vp vp sg13_lv_pmos w=4u l=1u ng=2 pre_layout=1
XTBC ic1 mc vp vp sg13_lv_pmos w=4u l=1u ng=2 pre_layout=1
.ends primitives
