deck whose SW1 falls 1 ps late

.param t1=100.001n
.param t2=101n
.param tr=100p
.end
