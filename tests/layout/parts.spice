* test cell of the layout procedures: mirrored halves and an interleaved MIM pair
.subckt parts g1 o1 g2 o2 vss t xa xb
XMa1 g1 g1 vss vss sg13_hv_nmos w=4u l=1u ng=2 m=1
XMb1 o1 g1 vss vss sg13_hv_nmos w=4u l=1u ng=2 m=1
XMa2 g2 g2 vss vss sg13_hv_nmos w=4u l=1u ng=2 m=1
XMb2 o2 g2 vss vss sg13_hv_nmos w=4u l=1u ng=2 m=1
XCa t xa cap_cmim w=10u l=10u m=2
XCb t xb cap_cmim w=10u l=10u m=2
.ends
