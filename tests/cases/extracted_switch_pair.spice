* Hand-made extraction of a switch pair for the merge rule of make extracted
* The two devices share gate, size and nets with drain and source swapped, so layout/merge.py
* makes one device of m=2 from them, with the mean junction areas and perimeters.
.subckt switch_pair CAT CAB RST VSS
X0 CAT RST CAB VSS sg13_lv_nmos ad=0.2p pd=1.6u as=0.3p ps=2.4u w=2u l=0.13u
X1 CAB RST CAT VSS sg13_lv_nmos ad=0.2p pd=1.6u as=0.3p ps=2.4u w=2u l=0.13u
C0 CAT VSS 1.5f
.ends
