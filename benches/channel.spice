* jesrange channel bench body

.include $ROOT/benches/channel_body.spice
.include $ROOT/benches/sequencer.spice

* Sequencer with SLEEP and ADAPT shortened
Xseq clk rst_n win0 win1 win2 win3 win4 win5 win6 win7
+ sleep boost sb sc code0 code1 code2 code3 code4 code5 code6 code7 valid miss vddd 0 sequencer_short
