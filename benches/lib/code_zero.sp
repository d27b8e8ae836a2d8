* DAC code held at zero through the column's bit drivers
XIB0 b0 0 vdd 0 sg13g2_buf_1
XIB1 b1 0 vdd 0 sg13g2_buf_1
XIB2 b2 0 vdd 0 sg13g2_buf_2
XIB3 b3 0 vdd 0 sg13g2_buf_2
XIB4 b4 0 vdd 0 sg13g2_buf_4
