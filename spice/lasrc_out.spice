* lasrc output level shifter and buffer
*
* CLK_L (0 to VDDL, about 1.0 V) returns to VDD (1.08 to 1.32 V) through a cross-coupled
* PMOS level shifter. Each side is pulled down by an NMOS pair, input and EN in series, so
* both halves carry the same stack and the rise and fall paths match; the input of one side is
* CLK_L, of the other its complement made by an inverter on VDDL. The only VDD inverter sits
* behind the shifter on full-rail nodes, so no gate draws static current in either state.
* With EN low both pull-downs are open and a clear device holds Y, and with it CLK_OUT, low;
* X is then high through P1. Two small NMOS keepers make X and Y a latch, so Y stays low
* after EN rises while VDDL is still down and CLK_L has not moved.
* CLK_OUT follows Y: CLK_L high pulls X low, P2 raises Y; CLK_L low pulls Y low directly.

.subckt lasrc_out VDD VDDL VSS EN CLK_L CLK_OUT

* complement of CLK_L on VDDL, loaded by one pull-down gate; its delay stands in the fall path
* where X's fall and P2's rise stand in the rise path
XIN CLK_LB CLK_L VSS VSS sg13_lv_nmos w=0.74u l=0.13u ; kit unit width
XIP CLK_LB CLK_L VDDL VDDL sg13_lv_pmos w=1.12u l=0.13u ; kit unit width

* enable complement on VDD, gates the clear device
XEN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; drives one gate, half the unit
XEP ENB EN VDD VDD sg13_lv_pmos w=0.75u l=0.13u ; drives one gate, half the unit

* pull-downs: input over EN, 2 um each so that the stack (about 1 um alone) beats a 0.5 um PMOS
* at 1.32 V with its gate at only 0.97 V, at every corner
XN1 X CLK_L X1 VSS sg13_lv_nmos w=2u l=0.13u ; 2x the stack, beats P1
XE1 X1 EN VSS VSS sg13_lv_nmos w=2u l=0.13u ; same as XN1, equal stacks both sides
XN2 Y CLK_LB Y1 VSS sg13_lv_nmos w=2u l=0.13u ; 2x the stack, beats P2
XE2 Y1 EN VSS VSS sg13_lv_nmos w=2u l=0.13u ; same as XN2, equal stacks both sides

* cross-coupled loads, narrow so the pull-downs win the fight
XP1 X Y VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; weak against the 2 um stack
XP2 Y X VDD VDD sg13_lv_pmos w=0.5u l=0.13u ; weak against the 2 um stack

* keepers: hold the low side once the other is high, off on the side being pulled down
XK1 X Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum width, holds only
XK2 Y X VSS VSS sg13_lv_nmos w=0.15u l=0.13u ; minimum width, holds only

* clear: Y low while EN is low
XCL Y ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; against P2 only while EN falls

* buffer on VDD, two inverters so CLK_OUT follows Y
XB1N Z Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; light load on Y
XB1P Z Y VDD VDD sg13_lv_pmos w=1u l=0.13u ; light load on Y
XB2N CLK_OUT Z VSS VSS sg13_lv_nmos w=1u l=0.13u ; 50 fF plus a kit inverter
XB2P CLK_OUT Z VDD VDD sg13_lv_pmos w=2u l=0.13u ; 50 fF plus a kit inverter

.ends lasrc_out
