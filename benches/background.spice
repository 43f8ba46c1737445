* uniform 1 nA background on the 64 pixels
iph_r1_c1 pd_r1_c1 0 1n
iph_r1_c2 pd_r1_c2 0 1n
iph_r1_c3 pd_r1_c3 0 1n
iph_r1_c4 pd_r1_c4 0 1n
iph_r1_c5 pd_r1_c5 0 1n
iph_r1_c6 pd_r1_c6 0 1n
iph_r1_c7 pd_r1_c7 0 1n
iph_r1_c8 pd_r1_c8 0 1n
iph_r2_c1 pd_r2_c1 0 1n
iph_r2_c2 pd_r2_c2 0 1n
iph_r2_c3 pd_r2_c3 0 1n
iph_r2_c4 pd_r2_c4 0 1n
iph_r2_c5 pd_r2_c5 0 1n
iph_r2_c6 pd_r2_c6 0 1n
iph_r2_c7 pd_r2_c7 0 1n
iph_r2_c8 pd_r2_c8 0 1n
iph_r3_c1 pd_r3_c1 0 1n
iph_r3_c2 pd_r3_c2 0 1n
iph_r3_c3 pd_r3_c3 0 1n
iph_r3_c4 pd_r3_c4 0 1n
iph_r3_c5 pd_r3_c5 0 1n
iph_r3_c6 pd_r3_c6 0 1n
iph_r3_c7 pd_r3_c7 0 1n
iph_r3_c8 pd_r3_c8 0 1n
iph_r4_c1 pd_r4_c1 0 1n
iph_r4_c2 pd_r4_c2 0 1n
iph_r4_c3 pd_r4_c3 0 1n
iph_r4_c4 pd_r4_c4 0 1n
iph_r4_c5 pd_r4_c5 0 1n
iph_r4_c6 pd_r4_c6 0 1n
iph_r4_c7 pd_r4_c7 0 1n
iph_r4_c8 pd_r4_c8 0 1n
iph_r5_c1 pd_r5_c1 0 1n
iph_r5_c2 pd_r5_c2 0 1n
iph_r5_c3 pd_r5_c3 0 1n
iph_r5_c4 pd_r5_c4 0 1n
iph_r5_c5 pd_r5_c5 0 1n
iph_r5_c6 pd_r5_c6 0 1n
iph_r5_c7 pd_r5_c7 0 1n
iph_r5_c8 pd_r5_c8 0 1n
iph_r6_c1 pd_r6_c1 0 1n
iph_r6_c2 pd_r6_c2 0 1n
iph_r6_c3 pd_r6_c3 0 1n
iph_r6_c4 pd_r6_c4 0 1n
iph_r6_c5 pd_r6_c5 0 1n
iph_r6_c6 pd_r6_c6 0 1n
iph_r6_c7 pd_r6_c7 0 1n
iph_r6_c8 pd_r6_c8 0 1n
iph_r7_c1 pd_r7_c1 0 1n
iph_r7_c2 pd_r7_c2 0 1n
iph_r7_c3 pd_r7_c3 0 1n
iph_r7_c4 pd_r7_c4 0 1n
iph_r7_c5 pd_r7_c5 0 1n
iph_r7_c6 pd_r7_c6 0 1n
iph_r7_c7 pd_r7_c7 0 1n
iph_r7_c8 pd_r7_c8 0 1n
iph_r8_c1 pd_r8_c1 0 1n
iph_r8_c2 pd_r8_c2 0 1n
iph_r8_c3 pd_r8_c3 0 1n
iph_r8_c4 pd_r8_c4 0 1n
iph_r8_c5 pd_r8_c5 0 1n
iph_r8_c6 pd_r8_c6 0 1n
iph_r8_c7 pd_r8_c7 0 1n
iph_r8_c8 pd_r8_c8 0 1n
