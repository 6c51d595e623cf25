* write the scalars named in the list data_marks as one row into the file named by data_file
* They go into a plot of their own with a scale of one point, because wrdata needs its scale and
* its data of equal length.

set data_source = $curplot
setplot new
let mark = vector(1)
setscale mark
foreach data_name $data_marks
  let $data_name = {$data_source}.$data_name
end
set wr_vecnames
set wr_singlescale
wrdata $data_file $data_marks
setplot $data_source
