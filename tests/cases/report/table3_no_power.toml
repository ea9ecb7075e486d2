# Table III with the power reduction of one row left out, which the report must refuse

compared_with = "the 1-out-of-n checkers of the paper's reference [35]"
delay_note = "the setup time of the flip-flop taken as zero"

[[row]]
checker = "single-output 1-out-of-8"
area_reduction_pct = 67
delay_reduction_pct = 45
delay_noted = true

