# XSPICE delays below 1 ps are raised to 1 ps

The behavioural line stand-ins came out 2 ps slower per binary stage than their parameters (a one-stage probe deck and benches/line.py with every block a stand-in, build/runs/lead). XSPICE raises every delay below 1 ps to 1 ps, so each and-or multiplexer stage adds 2 ps and each adc_bridge 1 ps. The stand-ins take these from their base delays (spice/behavioural.spice), and the bridges' own delay is counted as 6 ps (1 ps in, half of a 10 ps edge out).
