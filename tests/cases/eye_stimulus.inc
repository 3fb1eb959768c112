* PRBS7 of 254 bits from 100.0 ns at 2.5 Gb/s, bits: written for the eye measurement's tests
