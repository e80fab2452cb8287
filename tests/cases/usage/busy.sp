usage test: a transient of known length, then the cpu and wall minutes
r1 a b 1k
c1 b 0 1p
v1 a 0 sin(0 1 1g)
.control
set num_threads=1
tran 1p 1u
shell sh $ROOT/benches/usage.sh
.endc
.end
