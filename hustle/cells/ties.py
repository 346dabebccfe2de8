"""TAP and FILL layouts."""

from hustle import library, template
from hustle.cells import common


def tap():
    layout = common.new_layout("TAP", tap=True)
    template.draw_hv_tie(layout, template.TAP_HV_TIE_INSET, layout.width - template.TAP_HV_TIE_INSET)
    return layout


def fill(name):
    layout = common.new_layout(name)
    middle = layout.width / 2
    half = template.HV_TIE_MIN_WIDTH / 2
    template.draw_hv_tie(layout, middle - half, middle + half)
    return layout
