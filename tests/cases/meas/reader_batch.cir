arustep-atten raw reader check in batch output format
* ==============================================================================
*  reader_batch.cir  resistive divider for ngspice -b -r output
* ==============================================================================
* v(out) / v(in) = 10/11

V1  in   0    sin(0 1 1e9)
R1  in   out  10
R2  out  0    100

.options filetype=ascii
.tran 10p 2n

* The run command writes the -r raw file in the batch layout.
.control
set num_threads=1
run
.endc

.end
