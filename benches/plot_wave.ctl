* write every data_stride-th point of data_time and data_value into the file named by data_file
* The deck sets the two vectors, data_stride and the variable data_file before it includes this
* file. The points go into a plot of their own, because wrdata needs its scale and its data of
* equal length, and the deck's own plot is current again at the end.

set data_source = $curplot
let data_count = floor(length(data_time)/data_stride)
let data_small_time = vector(data_count)
let data_small_value = vector(data_count)
let data_index = 0
while data_index lt data_count
  let data_small_time[data_index] = data_time[data_index*data_stride]
  let data_small_value[data_index] = data_value[data_index*data_stride]
  let data_index = data_index + 1
end

setplot new
let time = {$data_source}.data_small_time
let value = {$data_source}.data_small_value
setscale time
set wr_vecnames
set wr_singlescale
wrdata $data_file value
setplot $data_source
