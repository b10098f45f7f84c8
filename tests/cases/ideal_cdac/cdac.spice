* cdac: ideal unit capacitors and switches, for the cdac step bench

.subckt cdac VREF VCM SUM VSS DR0 DC0 TC0 TS0 DR1 DC1 TC1 TS1 DR2 DC2 TC2 TS2 DR3 DC3 TC3 TS3 cu=9.775f

* gates swing from 0 to VDD, so each switch opens as its gate falls below vt - vh
.model switch sw vt=1.65 vh=0.1 ron=1k roff=1e12

* driven-plate switches, one pair a branch
sdr0 D0 VREF DR0 VSS switch
sdc0 D0 VCM DC0 VSS switch
sdr1 D1 VREF DR1 VSS switch
sdc1 D1 VCM DC1 VSS switch
sdr2 D2 VREF DR2 VSS switch
sdc2 D2 VCM DC2 VSS switch
sdr3 D3 VREF DR3 VSS switch
sdc3 D3 VCM DC3 VSS switch

* unit capacitors, each with its own top-plate switch pair
c1 T1 D0 {cu}
stc1 T1 VCM TC0 VSS switch
sts1 T1 SUM TS0 VSS switch
c2 T2 D1 {cu}
stc2 T2 VCM TC1 VSS switch
sts2 T2 SUM TS1 VSS switch
c3 T3 D1 {cu}
stc3 T3 VCM TC1 VSS switch
sts3 T3 SUM TS1 VSS switch
c4 T4 D2 {cu}
stc4 T4 VCM TC2 VSS switch
sts4 T4 SUM TS2 VSS switch
c5 T5 D2 {cu}
stc5 T5 VCM TC2 VSS switch
sts5 T5 SUM TS2 VSS switch
c6 T6 D2 {cu}
stc6 T6 VCM TC2 VSS switch
sts6 T6 SUM TS2 VSS switch
c7 T7 D2 {cu}
stc7 T7 VCM TC2 VSS switch
sts7 T7 SUM TS2 VSS switch
c8 T8 D3 {cu}
stc8 T8 VCM TC3 VSS switch
sts8 T8 SUM TS3 VSS switch
c9 T9 D3 {cu}
stc9 T9 VCM TC3 VSS switch
sts9 T9 SUM TS3 VSS switch
c10 T10 D3 {cu}
stc10 T10 VCM TC3 VSS switch
sts10 T10 SUM TS3 VSS switch
c11 T11 D3 {cu}
stc11 T11 VCM TC3 VSS switch
sts11 T11 SUM TS3 VSS switch
c12 T12 D3 {cu}
stc12 T12 VCM TC3 VSS switch
sts12 T12 SUM TS3 VSS switch
c13 T13 D3 {cu}
stc13 T13 VCM TC3 VSS switch
sts13 T13 SUM TS3 VSS switch
c14 T14 D3 {cu}
stc14 T14 VCM TC3 VSS switch
sts14 T14 SUM TS3 VSS switch
c15 T15 D3 {cu}
stc15 T15 VCM TC3 VSS switch
sts15 T15 SUM TS3 VSS switch
.ends cdac
