# Divider bench: edge counts jump where a delay is a whole period

The first version of the bench counted input edges between successive output edges. At tt and 6.17 GHz the first stage printed a ratio of 3 while it divided by 2. Its delay from the input crossing (buffer 85 ps plus stage 85 ps) was one input period (162 ps), so each output edge landed on an input edge, and the output's few picoseconds of alternation between the two states of the next stage moved it from one side to the other. The bench now divides each output period by the mean input period over the same span. That measure does not depend on where the edges fall, and a missed or extra edge still shows as a whole period.
