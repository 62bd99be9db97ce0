* zarvel model fit, Verilog-A model at codes 16 17 0
.control
ac dec 100 100k 100meg
alterparam trim_code=17
reset
ac dec 100 100k 100meg
alterparam trim_code=0
reset
ac dec 100 100k 100meg
.endc
.end
