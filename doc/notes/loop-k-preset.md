# Loop preset of k from the DTC's end points

The settling run first preset k = Tref/LSB from the DTC's end-point slope, codes 0 and 255. At N.frac = 9.95 the
code only spans about 0 to 130, and there the curve is steeper than its end-point line (9.5 ps against 7.8 ps at
tt), so the preset was 22% high. Each residue wrap then kicked the edge by 80 to 110 ps until LMS had trimmed k,
and only 93 cycles were left in lock at tt.

The loop bench now fits the LSB from codes 0 and 128, which is the range the channel uses, and LMS trims the rest.
The settling run then held 151 cycles at tt and 157 at ss and ff. The DTC's own nonlinearity (INL of 30 to 40 LSB)
is still open and is what the end-point fit tripped over.
