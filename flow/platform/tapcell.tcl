# Every row cell ties its own wells under the rails, so hevel_tap is
# needed only to close the open ends of each row.
place_endcaps -left_edge hevel_tap -right_edge hevel_tap
