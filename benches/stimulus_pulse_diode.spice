* ON drive and LED loads, each behind a diode, of the pulse bench, written by python -m cleandot.stimulus from cleandot/stimulus.py
.param tstop=2500.0n
Von on_s 0 dc {vddl} PWL(0.000n 0 199.500n 0 200.500n {1*vddl} 299.500n {1*vddl} 300.500n 0 599.500n 0 600.500n {1*vddl} 2199.500n {1*vddl} 2200.500n 0 2500.000n 0)
Ron_a0 on_s ON0 50
Ron_a1 on_s ON1 50
Ron_a2 on_s ON2 50
Ron_a3 on_s ON3 50
Ron_a4 on_s ON4 50
Ron_a5 on_s ON5 50
Ron_a6 on_s ON6 50
Ron_a7 on_s ON7 50
Ron_b0 on_s ONB0 50
Ron_b1 on_s ONB1 50
Ron_b2 on_s ONB2 50
Ron_b3 on_s ONB3 50
Ron_b4 on_s ONB4 50
Ron_b5 on_s ONB5 50
Ron_b6 on_s ONB6 50
Ron_b7 on_s ONB7 50
.param vled=1.2
Vled_a led_a 0 {vled}
Vled_b led_b 0 {2.9-vled}
.model led_diode D
.param irep={range_hi > 0.5 ? 0.0025 : 0.00125}
Irep_a 0 rep_a {irep}
Drep_a rep_a 0 led_diode
Ecat_a cat_a led_a rep_a 0 -1
Irep_b 0 rep_b {irep}
Drep_b rep_b 0 led_diode
Ecat_b cat_b led_b rep_b 0 -1
Cpad_a0 OUT0 0 5p
Dled_a0 OUT0 da0 led_diode
Rled_a0 da0 la0 200
Vled_a0 la0 cat_a 0
Cpad_a1 OUT1 0 5p
Dled_a1 OUT1 da1 led_diode
Rled_a1 da1 la1 200
Vled_a1 la1 cat_a 0
Cpad_a2 OUT2 0 5p
Dled_a2 OUT2 da2 led_diode
Rled_a2 da2 la2 200
Vled_a2 la2 cat_a 0
Cpad_a3 OUT3 0 5p
Dled_a3 OUT3 da3 led_diode
Rled_a3 da3 la3 200
Vled_a3 la3 cat_a 0
Cpad_a4 OUT4 0 5p
Dled_a4 OUT4 da4 led_diode
Rled_a4 da4 la4 200
Vled_a4 la4 cat_a 0
Cpad_a5 OUT5 0 5p
Dled_a5 OUT5 da5 led_diode
Rled_a5 da5 la5 200
Vled_a5 la5 cat_a 0
Cpad_a6 OUT6 0 5p
Dled_a6 OUT6 da6 led_diode
Rled_a6 da6 la6 200
Vled_a6 la6 cat_a 0
Cpad_a7 OUT7 0 5p
Dled_a7 OUT7 da7 led_diode
Rled_a7 da7 la7 200
Vled_a7 la7 cat_a 0
Cpad_b0 OUTB0 0 5p
Dled_b0 OUTB0 db0 led_diode
Rled_b0 db0 lb0 200
Vled_b0 lb0 cat_b 0
Cpad_b1 OUTB1 0 5p
Dled_b1 OUTB1 db1 led_diode
Rled_b1 db1 lb1 200
Vled_b1 lb1 cat_b 0
Cpad_b2 OUTB2 0 5p
Dled_b2 OUTB2 db2 led_diode
Rled_b2 db2 lb2 200
Vled_b2 lb2 cat_b 0
Cpad_b3 OUTB3 0 5p
Dled_b3 OUTB3 db3 led_diode
Rled_b3 db3 lb3 200
Vled_b3 lb3 cat_b 0
Cpad_b4 OUTB4 0 5p
Dled_b4 OUTB4 db4 led_diode
Rled_b4 db4 lb4 200
Vled_b4 lb4 cat_b 0
Cpad_b5 OUTB5 0 5p
Dled_b5 OUTB5 db5 led_diode
Rled_b5 db5 lb5 200
Vled_b5 lb5 cat_b 0
Cpad_b6 OUTB6 0 5p
Dled_b6 OUTB6 db6 led_diode
Rled_b6 db6 lb6 200
Vled_b6 lb6 cat_b 0
Cpad_b7 OUTB7 0 5p
Dled_b7 OUTB7 db7 led_diode
Rled_b7 db7 lb7 200
Vled_b7 lb7 cat_b 0
