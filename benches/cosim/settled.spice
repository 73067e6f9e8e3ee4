* timing generator started inside count 8, for the d_cosim model "timing" of the deck

* ivlng maps a vector's first node to its top bit. Stage a amplifies straight, stage b
* nulls and the gain-100 tap is on at the start; those lines (a_in a_op b_zr b_nl g100)
* leave the wrapper inverted, so the operating point sees them high
acosim [d_gain2 d_gain1 d_gain0 rst_d] [d_g1000 d_g500 d_g200 ~d_g100 d_g50 d_g20 d_g10
+ ~d_b_nl d_b_on d_b_op d_b_dm d_b_ci ~d_b_zr d_b_in
+ d_a_nl d_a_on ~d_a_op d_a_dm d_a_ci d_a_zr ~d_a_in] timing
