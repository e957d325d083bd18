* reg4_skew spread case one history
* The vector delay_y2_n holds a single history.
* expect failure

* Give ngspice a circuit, which the control lines do not use
vref ref 0 0

.control
let longest = 2.5n

* Delays of the cycles in which all bits carry the same data
compose same_y0 values 711p 713p 712p
compose same_y1 values 712p 711p 713p
compose same_y2 values 713p 712p 711p
compose same_y3 values 712p 713p 712p
compose same_y0_n values 412p 413p 412p
compose same_y1_n values 413p 412p 414p
compose same_y2_n values 412p 414p 413p
compose same_y3_n values 414p 413p 412p

* Delays of every judged cycle
compose delay_y0 values 712p 705p 690p 700p
compose delay_y1 values 700p 712p 706p 691p
compose delay_y2 values 695p 700p 712p 705p
compose delay_y3 values 705p 698p 700p 712p
compose delay_y0_n values 412p 405p 400p 410p
compose delay_y1_n values 400p 413p 402p 405p
compose delay_y2_n values 405p
compose delay_y3_n values 401p 404p 400p 410p

.include ../../../benches/reg4_skew_spread.inc
quit
.endc
.end
