# Ring swap: the step landed at 3.2 ns

With the ring and converter on transistors (detector and pump still behavioural), the bench placed the reference 0.5 ns ahead of the fb edge measured in the pump-off pass, but the step run measured 3189 ps at the first compared edge and 126 ps after cycle 40. The ring was enabled at the operating point, where it sits balanced and starts only from numerical noise. The two passes differ in their reference edges and so in their time points, and the ring started at a different moment in each, which moved every later fb edge by 2.7 ns.

The ring and converter now have an enable of their own (en), separate from the bias cell's (bias_en). The bench holds en low at the operating point and raises it at 1 ns, so the parked outputs give the ring a definite start. Two pump-off runs with reference edges 7.3 ns apart then placed the third fb edge within 1.3 ps of each other. The 126 ps late error came from the 3.2 ns step itself, which the loop had not yet removed by cycle 40.
