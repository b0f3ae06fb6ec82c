* lasrc comparator

.subckt lasrc_cmp VDD VSS INP INN IB OUT

* bias from the sunk IB current
XMB IB IB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 ; IB near VDD - 0.6 V at 10 uA
XMT TAIL IB VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 m=4 ; 40 uA tail, long L against supply

* input pair, own well at the tail
XM1 D1 INN TAIL TAIL sg13_lv_pmos w=3u l=0.13u ng=2 ; weak inversion for gm per uA
XM2 D2 INP TAIL TAIL sg13_lv_pmos w=3u l=0.13u ng=2 ; weak inversion for gm per uA

* first loads
XM3 D1 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1 m=2 ; small C on D1, D2
XM4 D2 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1 m=2 ; small C on D1, D2
XM3X D1 D2 VSS VSS sg13_lv_nmos w=0.27u l=0.25u ng=1 m=2 ; 0.9 of the diode: gain without latching
XM4X D2 D1 VSS VSS sg13_lv_nmos w=0.27u l=0.25u ng=1 m=2 ; 0.9 of the diode: gain without latching

* second stage
XM5 P1 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1 m=2 ; copies the first-stage current
XM6 P2 D2 VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1 m=2 ; copies the first-stage current
XM7 P1 P1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; short L, fast P1, P2
XM8 P2 P2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ; short L, fast P1, P2
XM7X P1 P2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ; 0.9 of the diode
XM8X P2 P1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u ng=1 ; 0.9 of the diode

* third stage
XM9 E1 P1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 ; 2x the P-node unit
XM10 E2 P2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=2 ; 2x the P-node unit
XM11 E1 E1 VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1 m=2 ; matches the D-node diodes
XM12 E2 E2 VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1 m=2 ; matches the D-node diodes
XM11X E1 E2 VSS VSS sg13_lv_nmos w=0.51u l=0.25u ng=1 ; 0.85 of the diode, sets the gain
XM12X E2 E1 VSS VSS sg13_lv_nmos w=0.51u l=0.25u ng=1 ; 0.85 of the diode, sets the gain

* push-pull output
* The stages before are symmetric, so a supply step moves both sides alike; only
* this stage converts to one end, so its two currents are sized equal at balance.
XOP OUT P1 VDD VDD sg13_lv_pmos w=1.62u l=0.13u ng=1 ; 1.7 of the P-node current, drives the latch gates directly
XON OUT E2 VSS VSS sg13_lv_nmos w=0.3u l=0.25u ng=1 m=6 ; 3x the E-node diode, the same current

.ends lasrc_cmp
