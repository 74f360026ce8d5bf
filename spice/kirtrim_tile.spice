* kirtrim tile of five copies

* The copies of a row share their VDD strap, and every copy ties VSS to the substrate.
.subckt kirtrim_tile VSS VDD_A VDD_BC VDD_DE IREF_A VREF_A D7_A D6_A D5_A D4_A D3_A D2_A D1_A D0_A
+ OUT_A IREF_B VREF_B D7_B D6_B D5_B D4_B D3_B D2_B D1_B D0_B OUT_B IREF_C VREF_C D7_C D6_C D5_C
+ D4_C D3_C D2_C D1_C D0_C OUT_C IREF_D VREF_D D7_D D6_D D5_D D4_D D3_D D2_D D1_D D0_D OUT_D IREF_E
+ VREF_E D7_E D6_E D5_E D4_E D3_E D2_E D1_E D0_E OUT_E
xa VDD_A VSS IREF_A VREF_A D7_A D6_A D5_A D4_A D3_A D2_A D1_A D0_A OUT_A kirtrim
xb VDD_BC VSS IREF_B VREF_B D7_B D6_B D5_B D4_B D3_B D2_B D1_B D0_B OUT_B kirtrim
xc VDD_BC VSS IREF_C VREF_C D7_C D6_C D5_C D4_C D3_C D2_C D1_C D0_C OUT_C kirtrim
xd VDD_DE VSS IREF_D VREF_D D7_D D6_D D5_D D4_D D3_D D2_D D1_D D0_D OUT_D kirtrim
xe VDD_DE VSS IREF_E VREF_E D7_E D6_E D5_E D4_E D3_E D2_E D1_E D0_E OUT_E kirtrim
.ends kirtrim_tile
