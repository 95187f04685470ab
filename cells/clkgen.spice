* Generated from cells/clkgen.sch by make netlists (xschem -n -s -q -x); do not edit.
.subckt clkgen CLK RST_N P1 P1E P1S P1X P2 P2D CHOP MIRA MIRB MIRAE MIRBE LATCH RST VDDD VSS
*.PININFO VDDD:B VSS:B P1E:O P1:O P1S:O P1X:O CLK:I P2:O P2D:O LATCH:O RST_N:I RST:O CHOP:O MIRAE:O MIRA:O MIRBE:O MIRB:O
XMP1 P1E e VDDD VDDD sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMN1 P1E e VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
CW5 P1E VSS 45f m=1
XR1 P1E net1 VSS rppd w=0.5e-6 l=22e-6 m=1 b=0
XC1 net1 VSS cap_cmim w=8e-6 l=8e-6 m=1
XMP2 net2 net1 VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMP3 p1n P1E net2 VDDD sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMN2 p1n P1E VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMN3 p1n net1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
CW1 p1n VSS 5f m=1
XMP4 P1 p1n VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMN4 P1 p1n VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
CW2 P1 VSS 50f m=1
XMP5 net3 CHOP VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMP6 P1S p1n net3 VDDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMN5 P1S p1n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN6 P1S CHOP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
CW3 P1S VSS 25f m=1
XMP7 net4 chopb VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMP8 P1X p1n net4 VDDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMN7 P1X p1n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN8 P1X chopb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
CW4 P1X VSS 25f m=1
CW6 CLK VSS 5f m=1
XMP9 ckb CLK VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN9 ckb CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
CW7 ckb VSS 5f m=1
XR2 p1n net5 VSS rppd w=0.5e-6 l=24e-6 m=1 b=0
XC2 net5 VSS cap_cmim w=11.5e-6 l=11.5e-6 m=1
XMP10 net6 ckb VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMP11 net6 net5 VDDD VDDD sg13_lv_pmos w=12u l=0.13u ng=1 m=1
XMN10 net6 ckb net7 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMN11 net7 net5 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XR3 net6 net8 VSS rppd w=0.5e-6 l=24e-6 m=1 b=0
XC3 net8 VSS cap_cmim w=11.5e-6 l=11.5e-6 m=1
XR4 net6 net9 VSS rppd w=0.5e-6 l=30e-6 m=1 b=0
XC4 net9 VSS cap_cmim w=16.3e-6 l=16.3e-6 m=1
XMP12 P2 net6 VDDD VDDD sg13_lv_pmos w=12u l=0.13u ng=1 m=1
XMN12 P2 net6 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
CW8 P2 VSS 50f m=1
XMP13 net10 net9 VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMP14 P2D CLK net10 VDDD sg13_lv_pmos w=6u l=0.13u ng=1 m=1
XMN13 P2D CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN14 P2D net9 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
CW9 P2D VSS 25f m=1
XMP15 e CLK VDDD VDDD sg13_lv_pmos w=3u l=0.13u ng=1 m=1
XMP16 e net8 VDDD VDDD sg13_lv_pmos w=12u l=0.13u ng=1 m=1
XMN15 e CLK net11 VSS sg13_lv_nmos w=8u l=0.13u ng=1 m=1
XMN16 net11 net8 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
CW10 e VSS 5f m=1
XMP17 net12 RST VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP18 net13 P1 net12 VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP19 LATCH CLK net13 VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN17 LATCH CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN18 LATCH P1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN19 LATCH RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
CW11 LATCH VSS 20f m=1
XMP20 net14 e RST_N VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN20 net14 P1E RST_N VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP21 net15 net14 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN21 net15 net14 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP22 net14 net15 VDDD VDDD sg13_lv_pmos w=0.15u l=1.0u ng=1 m=1
XMN22 net14 net15 VSS VSS sg13_lv_nmos w=0.15u l=1.0u ng=1 m=1
XMP23 net16 P1 net15 VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN23 net16 p1n net15 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP24 net17 CLK net16 VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN24 net17 ckb net16 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP25 s1 net17 VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN25 s1 net17 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP26 net17 s1 VDDD VDDD sg13_lv_pmos w=0.15u l=1.0u ng=1 m=1
XMN26 net17 s1 VSS VSS sg13_lv_nmos w=0.15u l=1.0u ng=1 m=1
XMP27 RST s1 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMP28 RST RST_N VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN27 RST s1 net18 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMN28 net18 RST_N VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
CW12 RST VSS 40f m=1
XMP29 net19 p1n s1 VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN29 net19 P1 s1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP30 net20 e net19 VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN30 net20 P1E net19 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP31 net21 net20 VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMP32 net21 RST_N VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMN31 net21 net20 net22 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN32 net22 RST_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP33 net20 net21 VDDD VDDD sg13_lv_pmos w=0.15u l=1.0u ng=1 m=1
XMN33 net20 net21 VSS VSS sg13_lv_nmos w=0.15u l=1.0u ng=1 m=1
XMP34 net23 MIR VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMP35 net24 net21 net23 VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN34 net24 net21 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMN35 net24 MIR VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMP36 net25 ckb net24 VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN36 net25 CLK net24 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP37 net26 P1E net25 VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN37 net26 e net25 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP38 chopb net26 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN38 chopb net26 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP39 net26 chopb VDDD VDDD sg13_lv_pmos w=0.15u l=1.0u ng=1 m=1
XMN39 net26 chopb VSS VSS sg13_lv_nmos w=0.15u l=1.0u ng=1 m=1
CW13 chopb VSS 3f m=1
XR7 chopb net27 VSS rppd w=0.5e-6 l=20e-6 m=1 b=0
XC7 net27 VSS cap_cmim w=3.6e-6 l=3.6e-6 m=1
XMP40 CHOP net27 VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN40 CHOP net27 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
CW14 CHOP VSS 30f m=1
XMP41 net28 CLK CHOP VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN41 net28 ckb CHOP VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP42 MIR P1E net28 VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN42 MIR e net28 VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
CW15 MIR VSS 3f m=1
XMP43 MIRN MIRD VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMN43 MIRN MIRD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMP44 net29 MIRB VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMP45 MIRAE MIRD net29 VDDD sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMN44 MIRAE MIRD VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMN45 MIRAE MIRB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
CW16 MIRAE VSS 40f m=1
XR5 MIRD net30 VSS rppd w=0.5e-6 l=15e-6 m=1 b=0
XMP46 net31 MIRB VDDD VDDD sg13_lv_pmos w=24u l=0.13u ng=1 m=1
XMP47 MIRA net30 net31 VDDD sg13_lv_pmos w=24u l=0.13u ng=1 m=1
XMN46 MIRA net30 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMN47 MIRA MIRB VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
CW17 MIRA VSS 40f m=1
XMP48 net32 MIRA VDDD VDDD sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMP49 MIRBE MIRN net32 VDDD sg13_lv_pmos w=8u l=0.13u ng=1 m=1
XMN48 MIRBE MIRN VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
XMN49 MIRBE MIRA VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 m=1
CW18 MIRBE VSS 40f m=1
XR6 MIRN net33 VSS rppd w=0.5e-6 l=15e-6 m=1 b=0
XMP50 net34 MIRA VDDD VDDD sg13_lv_pmos w=24u l=0.13u ng=1 m=1
XMP51 MIRB net33 net34 VDDD sg13_lv_pmos w=24u l=0.13u ng=1 m=1
XMN50 MIRB net33 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMN51 MIRB MIRA VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1 m=1
CW19 MIRB VSS 40f m=1
XMP60 MIR P1 MIRD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMN60 MIRD p1n MIR VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
