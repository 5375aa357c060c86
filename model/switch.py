"""Hall switch behaviour at the comparator: what out does for a field, real or injected."""


def test_field_mt(code, sign, lsb_mt):
    """Field equivalent of the test DAC: code LSBs, inverted by sign."""
    return (-code if sign else code) * lsb_mt


def decide(state, field_mt, b_op_mt, b_rp_mt):
    """Next output state after one decision, with the state-steered threshold."""
    if state:
        return field_mt > b_rp_mt
    return field_mt >= b_op_mt


def chopped_field_mt(previous_mt, present_mt):
    """Field seen by the decision that follows a change at the start of evaluate.

    The clamp phase holds the previous value and the evaluate phase the present one, so the
    first decision sees their mean and the next one the present value alone.
    """
    return 0.5 * (previous_mt + present_mt)
