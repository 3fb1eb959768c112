* PRBS7 of 508 bits from 100.0 ns at 2.5 Gb/s, bits: written for the eye measurement's tests of the stepped pass
