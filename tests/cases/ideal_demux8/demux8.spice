* demux8: ideal switches, each hold node with an injection capacitor from a delayed gate that swings
* from bus + offset to 0, as a channel without its dummy would

.subckt demux8 vdd vss bus s0 s1 s2 s3 s4 s5 s6 s7 h0 h1 h2 h3 h4 h5 h6 h7 chold=14p cinject=5f offset=0.2
sw0 bus h0 s0 vss gate
rslow0 s0 slow0 10k
cslow0 slow0 vss 1p
bgate0 gate0 vss v = v(slow0, vss) / v(vdd, vss) * (v(bus, vss) + {offset})
cinject0 gate0 h0 {cinject}
chold0 h0 vss {chold}
sw1 bus h1 s1 vss gate
rslow1 s1 slow1 10k
cslow1 slow1 vss 1p
bgate1 gate1 vss v = v(slow1, vss) / v(vdd, vss) * (v(bus, vss) + {offset})
cinject1 gate1 h1 {cinject}
chold1 h1 vss {chold}
sw2 bus h2 s2 vss gate
rslow2 s2 slow2 10k
cslow2 slow2 vss 1p
bgate2 gate2 vss v = v(slow2, vss) / v(vdd, vss) * (v(bus, vss) + {offset})
cinject2 gate2 h2 {cinject}
chold2 h2 vss {chold}
sw3 bus h3 s3 vss gate
rslow3 s3 slow3 10k
cslow3 slow3 vss 1p
bgate3 gate3 vss v = v(slow3, vss) / v(vdd, vss) * (v(bus, vss) + {offset})
cinject3 gate3 h3 {cinject}
chold3 h3 vss {chold}
sw4 bus h4 s4 vss gate
rslow4 s4 slow4 10k
cslow4 slow4 vss 1p
bgate4 gate4 vss v = v(slow4, vss) / v(vdd, vss) * (v(bus, vss) + {offset})
cinject4 gate4 h4 {cinject}
chold4 h4 vss {chold}
sw5 bus h5 s5 vss gate
rslow5 s5 slow5 10k
cslow5 slow5 vss 1p
bgate5 gate5 vss v = v(slow5, vss) / v(vdd, vss) * (v(bus, vss) + {offset})
cinject5 gate5 h5 {cinject}
chold5 h5 vss {chold}
sw6 bus h6 s6 vss gate
rslow6 s6 slow6 10k
cslow6 slow6 vss 1p
bgate6 gate6 vss v = v(slow6, vss) / v(vdd, vss) * (v(bus, vss) + {offset})
cinject6 gate6 h6 {cinject}
chold6 h6 vss {chold}
sw7 bus h7 s7 vss gate
rslow7 s7 slow7 10k
cslow7 slow7 vss 1p
bgate7 gate7 vss v = v(slow7, vss) / v(vdd, vss) * (v(bus, vss) + {offset})
cinject7 gate7 h7 {cinject}
chold7 h7 vss {chold}
.model gate sw vt=1.65 vh=0 ron=1 roff=1e12
.ends demux8
