ADAPT charge measure on known outputs

.csparam t_first=10u
.csparam t_middle=20u
.csparam t_last=30u
.csparam frames=8
.csparam row_signal_mv=266

* Outputs of 0.9 V that fall by e in the first four frames and by ratio times e in the next four
.param scale=@scale@ ratio=@ratio@
.subckt fake_row
Vo1 vo1 0 pwl(0 0.9 15u 0.9 15.1u {0.9-0.004*scale} 25u {0.9-0.004*scale} 25.1u {0.9-0.004*scale*(1+ratio)})
Vo2 vo2 0 pwl(0 0.9 15u 0.9 15.1u {0.9-0.004*scale} 25u {0.9-0.004*scale} 25.1u {0.9-0.004*scale*(1+ratio)})
Vo3 vo3 0 pwl(0 0.9 15u 0.9 15.1u {0.9-0.004*scale} 25u {0.9-0.004*scale} 25.1u {0.9-0.004*scale*(1+ratio)})
Vo4 vo4 0 pwl(0 0.9 15u 0.9 15.1u {0.9-0.0044*scale} 25u {0.9-0.0044*scale} 25.1u {0.9-0.0044*scale*(1+ratio)})
Vo5 vo5 0 pwl(0 0.9 15u 0.9 15.1u {0.9-0.004*scale} 25u {0.9-0.004*scale} 25.1u {0.9-0.004*scale*(1+ratio)})
Vo6 vo6 0 pwl(0 0.9 15u 0.9 15.1u {0.9-0.004*scale} 25u {0.9-0.004*scale} 25.1u {0.9-0.004*scale*(1+ratio)})
Vo7 vo7 0 pwl(0 0.9 15u 0.9 15.1u {0.9-0.0036*scale} 25u {0.9-0.0036*scale} 25.1u {0.9-0.0036*scale*(1+ratio)})
Vo8 vo8 0 pwl(0 0.9 15u 0.9 15.1u {0.9-0.004*scale} 25u {0.9-0.004*scale} 25.1u {0.9-0.004*scale*(1+ratio)})
.ends

Xrow fake_row

.control
tran 0.1u @end@
.include benches/adapt_charge.control
.endc
.end
