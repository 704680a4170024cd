.subckt mintrip_dac VDD VSS IL EN T0 T1 T2 T3 T4 T5 VTH

* CODE COMPLEMENTS
XI0N T0B T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XI0P T0B T0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XI1N T1B T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XI1P T1B T1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XI2N T2B T2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XI2P T2B T2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XI3N T3B T3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XI3P T3B T3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XI4N T4B T4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XI4P T4B T4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
XI5N T5B T5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XI5P T5B T5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5

* SLEEP
XIEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XIEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5
* ladder top to VSS while EN is low: the bias is off then, so every tap and VTH sit at 0 V
XSL IL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* LADDER
* unit w=0.35 l=9.1 (10.2 kohm); ten units under tap 0 so that VTH spans 10 to 73 units, 0.10 to 0.75 V at 1.0 uA
XRB1 VSS LB1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XRB2 LB1 LB2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XRB3 LB2 LB3 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XRB4 LB3 LB4 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XRB5 LB4 LB5 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XRB6 LB5 LB6 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XRB7 LB6 LB7 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XRB8 LB7 LB8 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XRB9 LB8 LB9 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XRB10 LB9 L0 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR1 L0 L1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR2 L1 L2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR3 L2 L3 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR4 L3 L4 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR5 L4 L5 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR6 L5 L6 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR7 L6 L7 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR8 L7 L8 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR9 L8 L9 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR10 L9 L10 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR11 L10 L11 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR12 L11 L12 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR13 L12 L13 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR14 L13 L14 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR15 L14 L15 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR16 L15 L16 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR17 L16 L17 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR18 L17 L18 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR19 L18 L19 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR20 L19 L20 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR21 L20 L21 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR22 L21 L22 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR23 L22 L23 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR24 L23 L24 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR25 L24 L25 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR26 L25 L26 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR27 L26 L27 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR28 L27 L28 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR29 L28 L29 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR30 L29 L30 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR31 L30 L31 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR32 L31 L32 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR33 L32 L33 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR34 L33 L34 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR35 L34 L35 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR36 L35 L36 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR37 L36 L37 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR38 L37 L38 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR39 L38 L39 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR40 L39 L40 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR41 L40 L41 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR42 L41 L42 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR43 L42 L43 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR44 L43 L44 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR45 L44 L45 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR46 L45 L46 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR47 L46 L47 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR48 L47 L48 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR49 L48 L49 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR50 L49 L50 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR51 L50 L51 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR52 L51 L52 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR53 L52 L53 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR54 L53 L54 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR55 L54 L55 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR56 L55 L56 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR57 L56 L57 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR58 L57 L58 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR59 L58 L59 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR60 L59 L60 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR61 L60 L61 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR62 L61 L62 VSS sky130_fd_pr__res_high_po w=0.35 l=9.1
XR63 L62 IL VSS sky130_fd_pr__res_high_po w=0.35 l=9.1

* SELECTOR
* binary tree of NMOS switches, LSB at the taps; L = 0.5 for low leakage between taps at ff 85 C
XA0A A0 T0B L0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA0B A0 T0 L1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA1A A1 T0B L2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA1B A1 T0 L3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA2A A2 T0B L4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA2B A2 T0 L5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA3A A3 T0B L6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA3B A3 T0 L7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA4A A4 T0B L8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA4B A4 T0 L9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA5A A5 T0B L10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA5B A5 T0 L11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA6A A6 T0B L12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA6B A6 T0 L13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA7A A7 T0B L14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA7B A7 T0 L15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA8A A8 T0B L16 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA8B A8 T0 L17 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA9A A9 T0B L18 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA9B A9 T0 L19 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA10A A10 T0B L20 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA10B A10 T0 L21 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA11A A11 T0B L22 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA11B A11 T0 L23 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA12A A12 T0B L24 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA12B A12 T0 L25 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA13A A13 T0B L26 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA13B A13 T0 L27 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA14A A14 T0B L28 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA14B A14 T0 L29 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA15A A15 T0B L30 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA15B A15 T0 L31 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA16A A16 T0B L32 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA16B A16 T0 L33 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA17A A17 T0B L34 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA17B A17 T0 L35 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA18A A18 T0B L36 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA18B A18 T0 L37 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA19A A19 T0B L38 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA19B A19 T0 L39 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA20A A20 T0B L40 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA20B A20 T0 L41 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA21A A21 T0B L42 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA21B A21 T0 L43 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA22A A22 T0B L44 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA22B A22 T0 L45 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA23A A23 T0B L46 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA23B A23 T0 L47 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA24A A24 T0B L48 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA24B A24 T0 L49 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA25A A25 T0B L50 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA25B A25 T0 L51 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA26A A26 T0B L52 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA26B A26 T0 L53 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA27A A27 T0B L54 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA27B A27 T0 L55 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA28A A28 T0B L56 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA28B A28 T0 L57 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA29A A29 T0B L58 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA29B A29 T0 L59 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA30A A30 T0B L60 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA30B A30 T0 L61 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA31A A31 T0B L62 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XA31B A31 T0 IL VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5


XB0A B0 T1B A0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB0B B0 T1 A1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB1A B1 T1B A2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB1B B1 T1 A3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB2A B2 T1B A4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB2B B2 T1 A5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB3A B3 T1B A6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB3B B3 T1 A7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB4A B4 T1B A8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB4B B4 T1 A9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB5A B5 T1B A10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB5B B5 T1 A11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB6A B6 T1B A12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB6B B6 T1 A13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB7A B7 T1B A14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB7B B7 T1 A15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB8A B8 T1B A16 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB8B B8 T1 A17 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB9A B9 T1B A18 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB9B B9 T1 A19 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB10A B10 T1B A20 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB10B B10 T1 A21 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB11A B11 T1B A22 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB11B B11 T1 A23 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB12A B12 T1B A24 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB12B B12 T1 A25 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB13A B13 T1B A26 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB13B B13 T1 A27 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB14A B14 T1B A28 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB14B B14 T1 A29 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB15A B15 T1B A30 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XB15B B15 T1 A31 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

XC0A C0 T2B B0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XC0B C0 T2 B1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XC1A C1 T2B B2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XC1B C1 T2 B3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XC2A C2 T2B B4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XC2B C2 T2 B5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XC3A C3 T2B B6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XC3B C3 T2 B7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XC4A C4 T2B B8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XC4B C4 T2 B9 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XC5A C5 T2B B10 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XC5B C5 T2 B11 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XC6A C6 T2B B12 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XC6B C6 T2 B13 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XC7A C7 T2B B14 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XC7B C7 T2 B15 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

XD0A D0 T3B C0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XD0B D0 T3 C1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XD1A D1 T3B C2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XD1B D1 T3 C3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XD2A D2 T3B C4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XD2B D2 T3 C5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XD3A D3 T3B C6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XD3B D3 T3 C7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

XE0A E0 T4B D0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XE0B E0 T4 D1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XE1A E1 T4B D2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XE1B E1 T4 D3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

XF0A VTH T5B E0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
XF0B VTH T5 E1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5

* KICKBACK DECOUPLING
* 2 pF, equal to Cint: the comparator kicks both inputs by the same charge, so equal capacitors keep it common mode
XCD VTH VSS sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

.ends mintrip_dac
