plot data test, a known rail ramp and two marks
* VNEG falls linearly from 0 V at 1 us to -1.5 V at 11 us, then holds. The deck writes every tenth
* point of the 5 ns grid (50 ns apart) and the marks 2 us and 3.25 us.
vneg VNEG 0 pwl(0 0 1u 0 11u -1.5 20u -1.5)
rneg VNEG 0 1k

.control
set num_threads=1
tran 5n 20u
let t_break_enable = 2u
let t_make_enable = 3.25u
set data_marks = ( t_break_enable t_make_enable )
set data_file = rail_marks.dat
.include $ROOT/benches/plot_marks.ctl
linearize v(VNEG)
let data_time = time
let data_value = v(VNEG)
let data_stride = 10
set data_file = rail_vneg.dat
.include $ROOT/benches/plot_wave.ctl
.endc
.end
