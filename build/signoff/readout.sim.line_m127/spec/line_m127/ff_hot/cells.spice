* The cells of bench line_m127