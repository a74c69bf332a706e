RC delay, two load points
vin in 0 pulse(0 0.7 10p 5p 5p 100p 400p)
r1 in out 1k
c1 out 0 1f

.control
let load_ff = vector(2) + 1
let i = 0
while i < 2
  alter c1 = load_ff[i] * 1e-15
  tran 0.1p 100p

  * status
  let time_end = time[length(time) - 1]
  if time_end ge 99.9e-12
    echo "adkin point $&i status ok"
  else
    echo "adkin point $&i status short"
  end

  * measures
  meas tran t_in_rise_50 when v(in)=0.35 rise=1
  meas tran t_out_rise_50 when v(out)=0.35 rise=1
  echo "adkin meas $&i t_in_rise_50 $&t_in_rise_50"
  echo "adkin meas $&i t_out_rise_50 $&t_out_rise_50"

  destroy all
  let i = i + 1
end
.endc
.end
