* no array here
.subckt caparray a b
R1 a b 1k
.ends caparray
