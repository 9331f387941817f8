* test cell of the layout procedures: mirrored halves, an interleaved MIM pair, units in wells
* of their own and capacitors with top-plate leads
.subckt parts g1 o1 g2 o2 vss t xa xb da db ga gb s ta tb b
XMa1 g1 g1 vss vss sg13_hv_nmos w=4u l=1u ng=2 m=1
XMb1 o1 g1 vss vss sg13_hv_nmos w=4u l=1u ng=2 m=1
XMa2 g2 g2 vss vss sg13_hv_nmos w=4u l=1u ng=2 m=1
XMb2 o2 g2 vss vss sg13_hv_nmos w=4u l=1u ng=2 m=1
XCa t xa cap_cmim w=10u l=10u m=2
XCb t xb cap_cmim w=10u l=10u m=2
XMua1 da ga s s sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMua2 da ga s s sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMub1 db gb s s sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XMub2 db gb s s sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XCta ta b cap_cmim w=10u l=10u m=1
XCtb tb b cap_cmim w=10u l=10u m=1
.ends
