# Edges where the drawn leaves meet

# Bias block's right edge against the core's left edge: the centre height of each
# Metal4 track in um, from the bottom of both leaves, and its width.
# Each gate pair has a grounded track on both sides, so that both lines of a pair
# see the same neighbours from the caps to the gates.
BIAS_CORE = [
    ("DREF", 12.9, 0.6),
    ("VBN", 14.1, 0.6),
    ("VSS", 27.5, 0.8),
    ("RFPG", 29.1, 0.8),
    ("RFNG", 30.7, 0.8),
    ("VSS", 32.3, 0.8),
    ("VBP", 44.4, 0.6),
    ("VSS", 54.75, 0.6),
    ("LOPG", 55.85, 0.6),
    ("LONG", 56.95, 0.6),
    ("VSS", 58.05, 0.6),
]

# Core's top edge against the DAC's bottom edge: the DAC's CS pins in its own order,
# left to right at 1.2 um, so that the DAC placed above drops them straight.
DAC_CS_ORDER = ["CSR", "CS5", "CS4", "CS3", "CS2", "CS1", "CS0"]
DAC_CS_PITCH = 1.2
DAC_CS_WIDTH = 0.3
