deck without the SW2 fall

.param t1=100n
.param tr=100p
.end
