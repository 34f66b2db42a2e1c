* inline_a221oi: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_Y u1_A u2_A
.subckt inline_a221oi u0_Y u1_A u2_A
R1 u0_Y n1 12.67595
R2 n1 n2 12.67595
R3 n2 n3 12.67595
R4 n3 n4 12.67595
R5 n4 n5 12.67595
R6 n5 n6 12.67595
R7 n6 n7 12.67595
R8 n7 n8 12.67595
R9 n8 n9 12.67595
R10 n9 n10 12.67595
R11 n10 n11 12.67595
R12 n11 n12 12.67595
R13 n12 n13 12.67595
R14 n13 n14 12.67595
R15 n14 n15 12.67595
R16 n15 n16 12.67595
R17 n16 n17 12.67595
R18 n17 n18 12.67595
R19 n18 n19 12.67595
R20 n19 n20 12.67595
R21 n20 n21 12.67595
R22 n21 n22 12.67595
R23 n22 n23 12.67595
R24 n23 n24 12.67595
R25 n24 n25 12.67595
R26 n25 n26 12.67595
R27 n26 n27 12.67595
R28 n27 n28 12.67595
R29 n28 n29 12.67595
R30 n29 n30 12.67595
R31 n30 n31 12.67595
R32 n31 u1_A 12.67595
R33 u1_A n32 12.65084911
R34 n32 n33 12.65084911
R35 n33 n34 12.65084911
R36 n34 n35 12.65084911
R37 n35 n36 12.65084911
R38 n36 n37 12.65084911
R39 n37 n38 12.65084911
R40 n38 n39 12.65084911
R41 n39 n40 12.65084911
R42 n40 n41 12.65084911
R43 n41 n42 12.65084911
R44 n42 n43 12.65084911
R45 n43 n44 12.65084911
R46 n44 n45 12.65084911
R47 n45 n46 12.65084911
R48 n46 n47 12.65084911
R49 n47 n48 12.65084911
R50 n48 n49 12.65084911
R51 n49 n50 12.65084911
R52 n50 n51 12.65084911
R53 n51 n52 12.65084911
R54 n52 n53 12.65084911
R55 n53 n54 12.65084911
R56 n54 n55 12.65084911
R57 n55 n56 12.65084911
R58 n56 n57 12.65084911
R59 n57 n58 12.65084911
R60 n58 n59 12.65084911
R61 n59 n60 12.65084911
R62 n60 n61 12.65084911
R63 n61 n62 12.65084911
R64 n62 n63 12.65084911
R65 n63 n64 12.65084911
R66 n64 n65 12.65084911
R67 n65 n66 12.65084911
R68 n66 n67 12.65084911
R69 n67 n68 12.65084911
R70 n68 n69 12.65084911
R71 n69 n70 12.65084911
R72 n70 n71 12.65084911
R73 n71 n72 12.65084911
R74 n72 n73 12.65084911
R75 n73 n74 12.65084911
R76 n74 n75 12.65084911
R77 n75 n76 12.65084911
R78 n76 n77 12.65084911
R79 n77 n78 12.65084911
R80 n78 n79 12.65084911
R81 n79 n80 12.65084911
R82 n80 n81 12.65084911
R83 n81 n82 12.65084911
R84 n82 n83 12.65084911
R85 n83 n84 12.65084911
R86 n84 n85 12.65084911
R87 n85 n86 12.65084911
R88 n86 n87 12.65084911
R89 n87 n88 12.65084911
R90 n88 n89 12.65084911
R91 n89 n90 12.65084911
R92 n90 n91 12.65084911
R93 n91 n92 12.65084911
R94 n92 n93 12.65084911
R95 n93 n94 12.65084911
R96 n94 n95 12.65084911
R97 n95 n96 12.65084911
R98 n96 n97 12.65084911
R99 n97 n98 12.65084911
R100 n98 n99 12.65084911
R101 n99 n100 12.65084911
R102 n100 n101 12.65084911
R103 n101 n102 12.65084911
R104 n102 n103 12.65084911
R105 n103 n104 12.65084911
R106 n104 n105 12.65084911
R107 n105 n106 12.65084911
R108 n106 n107 12.65084911
R109 n107 n108 12.65084911
R110 n108 n109 12.65084911
R111 n109 n110 12.65084911
R112 n110 n111 12.65084911
R113 n111 n112 12.65084911
R114 n112 n113 12.65084911
R115 n113 n114 12.65084911
R116 n114 n115 12.65084911
R117 n115 n116 12.65084911
R118 n116 n117 12.65084911
R119 n117 n118 12.65084911
R120 n118 n119 12.65084911
R121 n119 n120 12.65084911
R122 n120 n121 12.65084911
R123 n121 n122 12.65084911
R124 n122 n123 12.65084911
R125 n123 n124 12.65084911
R126 n124 n125 12.65084911
R127 n125 n126 12.65084911
R128 n126 n127 12.65084911
R129 n127 n128 12.65084911
R130 n128 n129 12.65084911
R131 n129 n130 12.65084911
R132 n130 n131 12.65084911
R133 n131 u2_A 12.65084911
C1 u0_Y 0 4.228025e-16
C2 u1_A 0 8.447677673e-16
C3 u2_A 0 4.219652673e-16
C4 n1 0 8.45605e-16
C5 n2 0 8.45605e-16
C6 n3 0 8.45605e-16
C7 n4 0 8.45605e-16
C8 n5 0 8.45605e-16
C9 n6 0 8.45605e-16
C10 n7 0 8.45605e-16
C11 n8 0 8.45605e-16
C12 n9 0 8.45605e-16
C13 n10 0 8.45605e-16
C14 n11 0 8.45605e-16
C15 n12 0 8.45605e-16
C16 n13 0 8.45605e-16
C17 n14 0 8.45605e-16
C18 n15 0 8.45605e-16
C19 n16 0 8.45605e-16
C20 n17 0 8.45605e-16
C21 n18 0 8.45605e-16
C22 n19 0 8.45605e-16
C23 n20 0 8.45605e-16
C24 n21 0 8.45605e-16
C25 n22 0 8.45605e-16
C26 n23 0 8.45605e-16
C27 n24 0 8.45605e-16
C28 n25 0 8.45605e-16
C29 n26 0 8.45605e-16
C30 n27 0 8.45605e-16
C31 n28 0 8.45605e-16
C32 n29 0 8.45605e-16
C33 n30 0 8.45605e-16
C34 n31 0 8.45605e-16
C35 n32 0 8.439305347e-16
C36 n33 0 8.439305347e-16
C37 n34 0 8.439305347e-16
C38 n35 0 8.439305347e-16
C39 n36 0 8.439305347e-16
C40 n37 0 8.439305347e-16
C41 n38 0 8.439305347e-16
C42 n39 0 8.439305347e-16
C43 n40 0 8.439305347e-16
C44 n41 0 8.439305347e-16
C45 n42 0 8.439305347e-16
C46 n43 0 8.439305347e-16
C47 n44 0 8.439305347e-16
C48 n45 0 8.439305347e-16
C49 n46 0 8.439305347e-16
C50 n47 0 8.439305347e-16
C51 n48 0 8.439305347e-16
C52 n49 0 8.439305347e-16
C53 n50 0 8.439305347e-16
C54 n51 0 8.439305347e-16
C55 n52 0 8.439305347e-16
C56 n53 0 8.439305347e-16
C57 n54 0 8.439305347e-16
C58 n55 0 8.439305347e-16
C59 n56 0 8.439305347e-16
C60 n57 0 8.439305347e-16
C61 n58 0 8.439305347e-16
C62 n59 0 8.439305347e-16
C63 n60 0 8.439305347e-16
C64 n61 0 8.439305347e-16
C65 n62 0 8.439305347e-16
C66 n63 0 8.439305347e-16
C67 n64 0 8.439305347e-16
C68 n65 0 8.439305347e-16
C69 n66 0 8.439305347e-16
C70 n67 0 8.439305347e-16
C71 n68 0 8.439305347e-16
C72 n69 0 8.439305347e-16
C73 n70 0 8.439305347e-16
C74 n71 0 8.439305347e-16
C75 n72 0 8.439305347e-16
C76 n73 0 8.439305347e-16
C77 n74 0 8.439305347e-16
C78 n75 0 8.439305347e-16
C79 n76 0 8.439305347e-16
C80 n77 0 8.439305347e-16
C81 n78 0 8.439305347e-16
C82 n79 0 8.439305347e-16
C83 n80 0 8.439305347e-16
C84 n81 0 8.439305347e-16
C85 n82 0 8.439305347e-16
C86 n83 0 8.439305347e-16
C87 n84 0 8.439305347e-16
C88 n85 0 8.439305347e-16
C89 n86 0 8.439305347e-16
C90 n87 0 8.439305347e-16
C91 n88 0 8.439305347e-16
C92 n89 0 8.439305347e-16
C93 n90 0 8.439305347e-16
C94 n91 0 8.439305347e-16
C95 n92 0 8.439305347e-16
C96 n93 0 8.439305347e-16
C97 n94 0 8.439305347e-16
C98 n95 0 8.439305347e-16
C99 n96 0 8.439305347e-16
C100 n97 0 8.439305347e-16
C101 n98 0 8.439305347e-16
C102 n99 0 8.439305347e-16
C103 n100 0 8.439305347e-16
C104 n101 0 8.439305347e-16
C105 n102 0 8.439305347e-16
C106 n103 0 8.439305347e-16
C107 n104 0 8.439305347e-16
C108 n105 0 8.439305347e-16
C109 n106 0 8.439305347e-16
C110 n107 0 8.439305347e-16
C111 n108 0 8.439305347e-16
C112 n109 0 8.439305347e-16
C113 n110 0 8.439305347e-16
C114 n111 0 8.439305347e-16
C115 n112 0 8.439305347e-16
C116 n113 0 8.439305347e-16
C117 n114 0 8.439305347e-16
C118 n115 0 8.439305347e-16
C119 n116 0 8.439305347e-16
C120 n117 0 8.439305347e-16
C121 n118 0 8.439305347e-16
C122 n119 0 8.439305347e-16
C123 n120 0 8.439305347e-16
C124 n121 0 8.439305347e-16
C125 n122 0 8.439305347e-16
C126 n123 0 8.439305347e-16
C127 n124 0 8.439305347e-16
C128 n125 0 8.439305347e-16
C129 n126 0 8.439305347e-16
C130 n127 0 8.439305347e-16
C131 n128 0 8.439305347e-16
C132 n129 0 8.439305347e-16
C133 n130 0 8.439305347e-16
C134 n131 0 8.439305347e-16
.ends inline_a221oi
