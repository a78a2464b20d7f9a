* mixer cell as xschem writes it, for the model's cell copies
.subckt mixer inp inn lop lon outp outn vbn vcm_in vcm_lo vcc vee
*.PININFO vcc:B vee:B outp:O outn:O lop:I inp:I inn:I lon:I vbn:I vcm_in:I vcm_lo:I
XRLP vcc outp vee rppd w=2u l=3.0u m=1 b=0
XRLN vcc outn vee rppd w=2u l=3.0u m=1 b=0
XQ3 outp qp ea vee npn13G2 Nx=4
XQ4 outn qn ea vee npn13G2 Nx=4
XQ5 outn qp eb vee npn13G2 Nx=4
XQ6 outp qn eb vee npn13G2 Nx=4
XCLOP lop qp cap_cmim w=12.5u l=12.5u m=1
XRQP qp vcm_lo vee rppd w=1u l=2u m=1 b=0
XCLON lon qn cap_cmim w=12.5u l=12.5u m=1
XRQN qn vcm_lo vee rppd w=1u l=2u m=1 b=0
XQ1 ea bp tailp vee npn13G2 Nx=4
XQ2 eb bn tailn vee npn13G2 Nx=4
XCINP inp bp cap_cmim w=14.5u l=14.5u m=1
XCINN inn bn cap_cmim w=14.5u l=14.5u m=1
XRBP bp vcm_in vee rppd w=1u l=8u m=1 b=0
XRBN bn vcm_in vee rppd w=1u l=8u m=1 b=0
XCE tailp tailn cap_cmim w=18u l=18u m=1
XW1 outp vee cparasitic C=7.1f
XW3 ea vee cparasitic C=9.8f
XW5 qp vee cparasitic C=11.1f
XW7 bp vee cparasitic C=9.9f
XW2 outn vee cparasitic C=7.1f
XW4 eb vee cparasitic C=9.8f
XW6 qn vee cparasitic C=11.1f
XW8 bn vee cparasitic C=9.9f
XW9 tailp vee cparasitic C=10.4f
XW10 tailn vee cparasitic C=10.4f
XQTPA tailp vbn tepa vee npn13G2 Nx=1
XRETPA tepa vee vee rppd w=1u l=1.75u m=1 b=0
XQTPB tailp vbn tepb vee npn13G2 Nx=1
XRETPB tepb vee vee rppd w=1u l=1.75u m=1 b=0
XQTPC tailp vbn tepc vee npn13G2 Nx=1
XRETPC tepc vee vee rppd w=1u l=1.75u m=1 b=0
XQTPD tailp vbn tepd vee npn13G2 Nx=1
XRETPD tepd vee vee rppd w=1u l=1.75u m=1 b=0
XQTNA tailn vbn tena vee npn13G2 Nx=1
XRETNA tena vee vee rppd w=1u l=1.75u m=1 b=0
XQTNB tailn vbn tenb vee npn13G2 Nx=1
XRETNB tenb vee vee rppd w=1u l=1.75u m=1 b=0
XQTNC tailn vbn tenc vee npn13G2 Nx=1
XRETNC tenc vee vee rppd w=1u l=1.75u m=1 b=0
XQTND tailn vbn tend vee npn13G2 Nx=1
XRETND tend vee vee rppd w=1u l=1.75u m=1 b=0
.ends
