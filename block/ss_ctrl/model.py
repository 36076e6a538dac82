# ---------------------------------------------------------------------------
# model.py   Selective Sleeping controller, Python model
# ---------------------------------------------------------------------------

OUTPUTS = ("slp", "ko_comb", "q_t", "q_f")


def bit(vector, index):
    return (vector >> index) & 1


def ss_ctrl(rst, slp_in, sel, ko, d_t, d_f, pipelines=2, width=1):
    """Outputs of the block for one input state, each vector as an integer
    whose bit i belongs to pipeline i (bit i * width + b for the data)."""
    for name, value, size in (("rst", rst, 1), ("slp_in", slp_in, 1), ("sel", sel, pipelines),
                              ("ko", ko, pipelines), ("d_t", d_t, pipelines * width),
                              ("d_f", d_f, pipelines * width)):
        if not 0 <= value < 1 << size:
            raise ValueError("%s = %r does not fit %d bits" % (name, value, size))

    # slp(i) = NOT SEL(i) + slp_in
    slp = 0
    for index in range(pipelines):
        slp |= ((1 - bit(sel, index)) | slp_in) << index

    # TH22 without hysteresis, slept by rst
    terms = [bit(sel, index) & bit(ko, index) & (1 - rst) for index in range(pipelines)]
    product = int(all(bit(ko, index) for index in range(pipelines)))
    ko_comb = product | int(any(terms))

    # rails clamped to NULL while slept
    awake = 0
    for index in range(pipelines * width):
        awake |= (1 - bit(slp, index // width)) << index

    return {"slp": slp, "ko_comb": ko_comb, "q_t": d_t & awake, "q_f": d_f & awake}
