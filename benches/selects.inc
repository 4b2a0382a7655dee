* Static gain and trim selects, standing for the logic

.param gain=40 code=16

* STATIC SELECTS
vg1 gsel1 0 {gain==1 ? vdd : 0}
vg12 gsel12 0 {gain==12 ? vdd : 0}
vg20 gsel20 0 {gain==20 ? vdd : 0}
vg40 gsel40 0 {gain==40 ? vdd : 0}
vt0 tsel0 0 {code==0 ? vdd : 0}
vt1 tsel1 0 {code==1 ? vdd : 0}
vt2 tsel2 0 {code==2 ? vdd : 0}
vt3 tsel3 0 {code==3 ? vdd : 0}
vt4 tsel4 0 {code==4 ? vdd : 0}
vt5 tsel5 0 {code==5 ? vdd : 0}
vt6 tsel6 0 {code==6 ? vdd : 0}
vt7 tsel7 0 {code==7 ? vdd : 0}
vt8 tsel8 0 {code==8 ? vdd : 0}
vt9 tsel9 0 {code==9 ? vdd : 0}
vt10 tsel10 0 {code==10 ? vdd : 0}
vt11 tsel11 0 {code==11 ? vdd : 0}
vt12 tsel12 0 {code==12 ? vdd : 0}
vt13 tsel13 0 {code==13 ? vdd : 0}
vt14 tsel14 0 {code==14 ? vdd : 0}
vt15 tsel15 0 {code==15 ? vdd : 0}
vt16 tsel16 0 {code==16 ? vdd : 0}
vt17 tsel17 0 {code==17 ? vdd : 0}
vt18 tsel18 0 {code==18 ? vdd : 0}
vt19 tsel19 0 {code==19 ? vdd : 0}
vt20 tsel20 0 {code==20 ? vdd : 0}
vt21 tsel21 0 {code==21 ? vdd : 0}
vt22 tsel22 0 {code==22 ? vdd : 0}
vt23 tsel23 0 {code==23 ? vdd : 0}
vt24 tsel24 0 {code==24 ? vdd : 0}
vt25 tsel25 0 {code==25 ? vdd : 0}
vt26 tsel26 0 {code==26 ? vdd : 0}
vt27 tsel27 0 {code==27 ? vdd : 0}
vt28 tsel28 0 {code==28 ? vdd : 0}
vt29 tsel29 0 {code==29 ? vdd : 0}
vt30 tsel30 0 {code==30 ? vdd : 0}
vt31 tsel31 0 {code==31 ? vdd : 0}
