* tree_r2_a221oi: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_Y u1_A u2_A u3_A u4_A u5_A
.subckt tree_r2_a221oi u0_Y u1_A u2_A u3_A u4_A u5_A
R1 u0_Y n1 11.64159248
R2 n1 n2 11.64159248
R3 n2 n3 11.64159248
R4 n3 n4 11.64159248
R5 n4 n5 11.64159248
R6 n5 n6 11.64159248
R7 n6 n7 11.64159248
R8 n7 n8 11.64159248
R9 n8 n9 11.64159248
R10 n9 n10 11.64159248
R11 n10 n11 11.93229427
R12 n11 n12 11.93229427
R13 n12 n13 11.93229427
R14 n13 n14 11.93229427
R15 n14 n15 11.93229427
R16 n15 u1_A 11.93229427
R17 n10 n16 11.98863182
R18 n16 n17 11.98863182
R19 n17 n18 11.98863182
R20 n18 n19 11.98863182
R21 n19 n20 11.98863182
R22 n20 n21 11.98863182
R23 n21 n22 11.98863182
R24 n22 n23 11.98863182
R25 n23 n24 11.98863182
R26 n24 n25 10.8506132
R27 n25 n26 10.8506132
R28 n26 n27 10.8506132
R29 n27 u2_A 10.8506132
R30 u0_Y n28 11.9371232
R31 n28 n29 11.9371232
R32 n29 n30 11.9371232
R33 n30 n31 11.9371232
R34 n31 n32 11.9371232
R35 n32 n33 11.9371232
R36 n33 n34 11.9371232
R37 n34 n35 11.8646892
R38 n35 n36 11.8646892
R39 n36 n37 11.8646892
R40 n37 n38 11.8646892
R41 n38 n39 11.8646892
R42 n39 n40 11.8646892
R43 n40 n41 11.8646892
R44 n41 u3_A 11.8646892
R45 u0_Y n42 11.93229427
R46 n42 n43 11.93229427
R47 n43 n44 11.93229427
R48 n44 n45 11.93229427
R49 n45 n46 11.93229427
R50 n46 n47 11.93229427
R51 n47 n48 11.5097626
R52 n48 n49 11.5097626
R53 n49 n50 11.5097626
R54 n50 u4_A 11.5097626
R55 n24 n51 12.0421525
R56 n51 n52 12.0421525
R57 n52 n53 12.0421525
R58 n53 n54 12.0421525
R59 n54 n55 12.0421525
R60 n55 n56 12.0421525
R61 n56 n57 12.0421525
R62 n57 n58 12.0421525
R63 n58 n59 12.6324896
R64 n59 n60 12.6324896
R65 n60 n61 12.6324896
R66 n61 n62 12.6324896
R67 n62 n63 12.6324896
R68 n63 n64 12.6324896
R69 n64 u5_A 12.6324896
C1 u0_Y 0 1.184459057e-15
C2 u1_A 0 3.979980867e-16
C3 u2_A 0 3.6191894e-16
C4 u3_A 0 3.9574314e-16
C5 u4_A 0 3.8390467e-16
C6 u5_A 0 4.213528914e-16
C7 n1 0 7.76603632e-16
C8 n2 0 7.76603632e-16
C9 n3 0 7.76603632e-16
C10 n4 0 7.76603632e-16
C11 n5 0 7.76603632e-16
C12 n6 0 7.76603632e-16
C13 n7 0 7.76603632e-16
C14 n8 0 7.76603632e-16
C15 n9 0 7.76603632e-16
C16 n10 0 1.186177112e-15
C17 n11 0 7.959961733e-16
C18 n12 0 7.959961733e-16
C19 n13 0 7.959961733e-16
C20 n14 0 7.959961733e-16
C21 n15 0 7.959961733e-16
C22 n16 0 7.997544178e-16
C23 n17 0 7.997544178e-16
C24 n18 0 7.997544178e-16
C25 n19 0 7.997544178e-16
C26 n20 0 7.997544178e-16
C27 n21 0 7.997544178e-16
C28 n22 0 7.997544178e-16
C29 n23 0 7.997544178e-16
C30 n24 0 1.163458524e-15
C31 n25 0 7.2383788e-16
C32 n26 0 7.2383788e-16
C33 n27 0 7.2383788e-16
C34 n28 0 7.963183086e-16
C35 n29 0 7.963183086e-16
C36 n30 0 7.963183086e-16
C37 n31 0 7.963183086e-16
C38 n32 0 7.963183086e-16
C39 n33 0 7.963183086e-16
C40 n34 0 7.939022943e-16
C41 n35 0 7.9148628e-16
C42 n36 0 7.9148628e-16
C43 n37 0 7.9148628e-16
C44 n38 0 7.9148628e-16
C45 n39 0 7.9148628e-16
C46 n40 0 7.9148628e-16
C47 n41 0 7.9148628e-16
C48 n42 0 7.959961733e-16
C49 n43 0 7.959961733e-16
C50 n44 0 7.959961733e-16
C51 n45 0 7.959961733e-16
C52 n46 0 7.959961733e-16
C53 n47 0 7.819027567e-16
C54 n48 0 7.6780934e-16
C55 n49 0 7.6780934e-16
C56 n50 0 7.6780934e-16
C57 n51 0 8.0332475e-16
C58 n52 0 8.0332475e-16
C59 n53 0 8.0332475e-16
C60 n54 0 8.0332475e-16
C61 n55 0 8.0332475e-16
C62 n56 0 8.0332475e-16
C63 n57 0 8.0332475e-16
C64 n58 0 8.230152664e-16
C65 n59 0 8.427057829e-16
C66 n60 0 8.427057829e-16
C67 n61 0 8.427057829e-16
C68 n62 0 8.427057829e-16
C69 n63 0 8.427057829e-16
C70 n64 0 8.427057829e-16
.ends tree_r2_a221oi
