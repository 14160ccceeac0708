probe deck
.param vdd=1.8
v1 a 0 {vdd}
r1 a 0 1k
.control
set num_threads=1
op
echo "probe_v = $&v(a)"
.endc
.end
