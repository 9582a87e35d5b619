[[spec]]
name = "count_errors_carry15"
figure = "sampler.count_errors_4g8_carry15"
max = 0
