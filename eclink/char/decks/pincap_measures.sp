meas tran qr_$index integ i(vin$index) from=${from_one}n to=${to_one}n
meas tran qf_$index integ i(vin$index) from=${from_two}n to=${to_two}n
