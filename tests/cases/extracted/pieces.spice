* nets split into pieces by an extraction with wire resistance
.subckt pieces top e1 vss
R0 top top__label1xt0 12.5
C0 top e1 1.0f
C1 top__label1xt0 e1 0.5f
C2 top top__label1xt0 0.25f
C3 e1__label2xn4 top__label1xt0 0.125f
C4 top vss 2.0f
.ends pieces
