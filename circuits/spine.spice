* spine: clock spine model outside the IP, 1 mm a side with 16 receivers

.subckt spine clk_p clk_n
* Ten sections a side of 6 ohm and 30 fF. The 16 receivers are part of the
* 0.3 pF. The model has no ground pin, so its capacitors go to node 0.
Rp1 clk_p p1 6
Cp1 p1 0 30f
Rp2 p1 p2 6
Cp2 p2 0 30f
Rp3 p2 p3 6
Cp3 p3 0 30f
Rp4 p3 p4 6
Cp4 p4 0 30f
Rp5 p4 p5 6
Cp5 p5 0 30f
Rp6 p5 p6 6
Cp6 p6 0 30f
Rp7 p6 p7 6
Cp7 p7 0 30f
Rp8 p7 p8 6
Cp8 p8 0 30f
Rp9 p8 p9 6
Cp9 p9 0 30f
Rp10 p9 p10 6
Cp10 p10 0 30f

Rn1 clk_n n1 6
Cn1 n1 0 30f
Rn2 n1 n2 6
Cn2 n2 0 30f
Rn3 n2 n3 6
Cn3 n3 0 30f
Rn4 n3 n4 6
Cn4 n4 0 30f
Rn5 n4 n5 6
Cn5 n5 0 30f
Rn6 n5 n6 6
Cn6 n6 0 30f
Rn7 n6 n7 6
Cn7 n7 0 30f
Rn8 n7 n8 6
Cn8 n8 0 30f
Rn9 n8 n9 6
Cn9 n9 0 30f
Rn10 n9 n10 6
Cn10 n10 0 30f
.ends spine
