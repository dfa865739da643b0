deck with a switch fall that is no time

.param t1=100n
.param t2=101n
.param tr=fast
.end
