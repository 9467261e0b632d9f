* eclink RC ladder: $segments segments of a uniform line, near end stepped, far end open
vstep n0 0 pwl(0 0 ${rise} 1)
$segments_text
.control
set num_threads=1
tran ${step} ${stop} 0 ${step}
meas tran half when v(n${segments})=0.5 rise=1
.endc
.end
