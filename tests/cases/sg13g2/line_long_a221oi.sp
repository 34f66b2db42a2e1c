* line_long_a221oi: written by tools/gen_nets.tcl from its own description (seed 1); not read through the SPEF reader
* ports: u0_Y u1_A
.subckt line_long_a221oi u0_Y u1_A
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
R32 n31 n32 12.67595
R33 n32 n33 12.67595
R34 n33 n34 12.67595
R35 n34 n35 12.67595
R36 n35 n36 12.67595
R37 n36 n37 12.67595
R38 n37 n38 12.67595
R39 n38 n39 12.67595
R40 n39 n40 12.67595
R41 n40 n41 12.67595
R42 n41 n42 12.67595
R43 n42 n43 12.67595
R44 n43 n44 12.67595
R45 n44 n45 12.67595
R46 n45 n46 12.67595
R47 n46 n47 12.67595
R48 n47 n48 12.67595
R49 n48 n49 12.67595
R50 n49 n50 12.67595
R51 n50 n51 12.67595
R52 n51 n52 12.67595
R53 n52 n53 12.67595
R54 n53 n54 12.67595
R55 n54 n55 12.67595
R56 n55 n56 12.67595
R57 n56 n57 12.67595
R58 n57 n58 12.67595
R59 n58 n59 12.67595
R60 n59 n60 12.67595
R61 n60 n61 12.67595
R62 n61 n62 12.67595
R63 n62 n63 12.67595
R64 n63 n64 12.67595
R65 n64 n65 12.67595
R66 n65 n66 12.67595
R67 n66 n67 12.67595
R68 n67 n68 12.67595
R69 n68 n69 12.67595
R70 n69 n70 12.67595
R71 n70 n71 12.67595
R72 n71 n72 12.67595
R73 n72 n73 12.67595
R74 n73 n74 12.67595
R75 n74 n75 12.67595
R76 n75 n76 12.67595
R77 n76 n77 12.67595
R78 n77 n78 12.67595
R79 n78 n79 12.67595
R80 n79 n80 12.67595
R81 n80 n81 12.67595
R82 n81 n82 12.67595
R83 n82 n83 12.67595
R84 n83 n84 12.67595
R85 n84 n85 12.67595
R86 n85 n86 12.67595
R87 n86 n87 12.67595
R88 n87 n88 12.67595
R89 n88 n89 12.67595
R90 n89 n90 12.67595
R91 n90 n91 12.67595
R92 n91 n92 12.67595
R93 n92 n93 12.67595
R94 n93 n94 12.67595
R95 n94 n95 12.67595
R96 n95 n96 12.67595
R97 n96 n97 12.67595
R98 n97 n98 12.67595
R99 n98 n99 12.67595
R100 n99 n100 12.67595
R101 n100 n101 12.67595
R102 n101 n102 12.67595
R103 n102 n103 12.67595
R104 n103 n104 12.67595
R105 n104 n105 12.67595
R106 n105 n106 12.67595
R107 n106 n107 12.67595
R108 n107 n108 12.67595
R109 n108 n109 12.67595
R110 n109 n110 12.67595
R111 n110 n111 12.67595
R112 n111 n112 12.67595
R113 n112 n113 12.67595
R114 n113 n114 12.67595
R115 n114 n115 12.67595
R116 n115 n116 12.67595
R117 n116 n117 12.67595
R118 n117 n118 12.67595
R119 n118 n119 12.67595
R120 n119 n120 12.67595
R121 n120 n121 12.67595
R122 n121 n122 12.67595
R123 n122 n123 12.67595
R124 n123 n124 12.67595
R125 n124 n125 12.67595
R126 n125 n126 12.67595
R127 n126 n127 12.67595
R128 n127 u1_A 12.67595
C1 u0_Y 0 4.228025e-16
C2 u1_A 0 4.228025e-16
C3 n1 0 8.45605e-16
C4 n2 0 8.45605e-16
C5 n3 0 8.45605e-16
C6 n4 0 8.45605e-16
C7 n5 0 8.45605e-16
C8 n6 0 8.45605e-16
C9 n7 0 8.45605e-16
C10 n8 0 8.45605e-16
C11 n9 0 8.45605e-16
C12 n10 0 8.45605e-16
C13 n11 0 8.45605e-16
C14 n12 0 8.45605e-16
C15 n13 0 8.45605e-16
C16 n14 0 8.45605e-16
C17 n15 0 8.45605e-16
C18 n16 0 8.45605e-16
C19 n17 0 8.45605e-16
C20 n18 0 8.45605e-16
C21 n19 0 8.45605e-16
C22 n20 0 8.45605e-16
C23 n21 0 8.45605e-16
C24 n22 0 8.45605e-16
C25 n23 0 8.45605e-16
C26 n24 0 8.45605e-16
C27 n25 0 8.45605e-16
C28 n26 0 8.45605e-16
C29 n27 0 8.45605e-16
C30 n28 0 8.45605e-16
C31 n29 0 8.45605e-16
C32 n30 0 8.45605e-16
C33 n31 0 8.45605e-16
C34 n32 0 8.45605e-16
C35 n33 0 8.45605e-16
C36 n34 0 8.45605e-16
C37 n35 0 8.45605e-16
C38 n36 0 8.45605e-16
C39 n37 0 8.45605e-16
C40 n38 0 8.45605e-16
C41 n39 0 8.45605e-16
C42 n40 0 8.45605e-16
C43 n41 0 8.45605e-16
C44 n42 0 8.45605e-16
C45 n43 0 8.45605e-16
C46 n44 0 8.45605e-16
C47 n45 0 8.45605e-16
C48 n46 0 8.45605e-16
C49 n47 0 8.45605e-16
C50 n48 0 8.45605e-16
C51 n49 0 8.45605e-16
C52 n50 0 8.45605e-16
C53 n51 0 8.45605e-16
C54 n52 0 8.45605e-16
C55 n53 0 8.45605e-16
C56 n54 0 8.45605e-16
C57 n55 0 8.45605e-16
C58 n56 0 8.45605e-16
C59 n57 0 8.45605e-16
C60 n58 0 8.45605e-16
C61 n59 0 8.45605e-16
C62 n60 0 8.45605e-16
C63 n61 0 8.45605e-16
C64 n62 0 8.45605e-16
C65 n63 0 8.45605e-16
C66 n64 0 8.45605e-16
C67 n65 0 8.45605e-16
C68 n66 0 8.45605e-16
C69 n67 0 8.45605e-16
C70 n68 0 8.45605e-16
C71 n69 0 8.45605e-16
C72 n70 0 8.45605e-16
C73 n71 0 8.45605e-16
C74 n72 0 8.45605e-16
C75 n73 0 8.45605e-16
C76 n74 0 8.45605e-16
C77 n75 0 8.45605e-16
C78 n76 0 8.45605e-16
C79 n77 0 8.45605e-16
C80 n78 0 8.45605e-16
C81 n79 0 8.45605e-16
C82 n80 0 8.45605e-16
C83 n81 0 8.45605e-16
C84 n82 0 8.45605e-16
C85 n83 0 8.45605e-16
C86 n84 0 8.45605e-16
C87 n85 0 8.45605e-16
C88 n86 0 8.45605e-16
C89 n87 0 8.45605e-16
C90 n88 0 8.45605e-16
C91 n89 0 8.45605e-16
C92 n90 0 8.45605e-16
C93 n91 0 8.45605e-16
C94 n92 0 8.45605e-16
C95 n93 0 8.45605e-16
C96 n94 0 8.45605e-16
C97 n95 0 8.45605e-16
C98 n96 0 8.45605e-16
C99 n97 0 8.45605e-16
C100 n98 0 8.45605e-16
C101 n99 0 8.45605e-16
C102 n100 0 8.45605e-16
C103 n101 0 8.45605e-16
C104 n102 0 8.45605e-16
C105 n103 0 8.45605e-16
C106 n104 0 8.45605e-16
C107 n105 0 8.45605e-16
C108 n106 0 8.45605e-16
C109 n107 0 8.45605e-16
C110 n108 0 8.45605e-16
C111 n109 0 8.45605e-16
C112 n110 0 8.45605e-16
C113 n111 0 8.45605e-16
C114 n112 0 8.45605e-16
C115 n113 0 8.45605e-16
C116 n114 0 8.45605e-16
C117 n115 0 8.45605e-16
C118 n116 0 8.45605e-16
C119 n117 0 8.45605e-16
C120 n118 0 8.45605e-16
C121 n119 0 8.45605e-16
C122 n120 0 8.45605e-16
C123 n121 0 8.45605e-16
C124 n122 0 8.45605e-16
C125 n123 0 8.45605e-16
C126 n124 0 8.45605e-16
C127 n125 0 8.45605e-16
C128 n126 0 8.45605e-16
C129 n127 0 8.45605e-16
.ends line_long_a221oi
