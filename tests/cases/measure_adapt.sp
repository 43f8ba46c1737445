ADAPT charge measure on known outputs

.csparam t_first=20u
.csparam t_middle=30u
.csparam t_last=40u
.csparam frames=8

* Seven outputs of 0.9 V that fall by e in the last four frames, and pixel 4 with an
* object response of 50 mV that keeps ratio of itself over eight frames
.param scale=@scale@ ratio=@ratio@
.subckt fake_row
Vo1 vo1 0 pwl(0 0.9 25u 0.9 25.1u {0.9-0.002*scale} 35u {0.9-0.002*scale} 35.1u {0.9-0.002*scale-0.004*scale*1.0})
Vo2 vo2 0 pwl(0 0.9 25u 0.9 25.1u {0.9-0.002*scale} 35u {0.9-0.002*scale} 35.1u {0.9-0.002*scale-0.004*scale*1.1})
Vo3 vo3 0 pwl(0 0.9 25u 0.9 25.1u {0.9-0.002*scale} 35u {0.9-0.002*scale} 35.1u {0.9-0.002*scale-0.004*scale*1.0})
Vo4 vo4 0 pwl(0 0.9 15u 0.9 15.1u 0.95 25u 0.95 25.1u {0.9-0.002*scale} 35u {0.9-0.002*scale} 35.1u {0.9-0.006*scale+0.05*ratio})
Vo5 vo5 0 pwl(0 0.9 25u 0.9 25.1u {0.9-0.002*scale} 35u {0.9-0.002*scale} 35.1u {0.9-0.002*scale-0.004*scale*1.0})
Vo6 vo6 0 pwl(0 0.9 25u 0.9 25.1u {0.9-0.002*scale} 35u {0.9-0.002*scale} 35.1u {0.9-0.002*scale-0.004*scale*1.0})
Vo7 vo7 0 pwl(0 0.9 25u 0.9 25.1u {0.9-0.002*scale} 35u {0.9-0.002*scale} 35.1u {0.9-0.002*scale-0.004*scale*0.9})
Vo8 vo8 0 pwl(0 0.9 25u 0.9 25.1u {0.9-0.002*scale} 35u {0.9-0.002*scale} 35.1u {0.9-0.002*scale-0.004*scale*1.0})
.ends

Xrow fake_row

.control
tran 0.1u @end@
.include benches/adapt_charge.control
.endc
.end
