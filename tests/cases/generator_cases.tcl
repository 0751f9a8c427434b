# ------------------------------------------------------------------------
# generator_cases.tcl : parameter cases for the rfcells generators
# ------------------------------------------------------------------------
# name generator params expect, where expect is "draws" or a pattern that
# the error message must match. Values just past a limit sit one grid
# step (0.005 um) or one count beyond it.

set nfet_ok {device nfet_01v8_lvt w 0.42 l 0.15 nf 1 dummies 0}
set pair_ok {device nfet_01v8_lvt w 0.42 l 0.15 nf 2 dummies 0 pattern interdigitated}
set ring_ok {type p net VSS box {0 0 1 1}}

set generator_cases [list \
    nfet_at_minimum         nfet      $nfet_ok                                        draws \
    nfet_std_at_minimum     nfet      [dict replace $nfet_ok device nfet_01v8]       draws \
    nfet_at_width_maximum   nfet      [dict replace $nfet_ok w 100]                  draws \
    nfet_dummies_even       nfet      [dict replace $nfet_ok nf 2 dummies 1]         draws \
    nfet_width_below        nfet      [dict replace $nfet_ok w 0.415]                {parameter w = 0.415 is below the minimum 0.42} \
    nfet_width_above        nfet      [dict replace $nfet_ok w 100.005]              {parameter w = 100.005 is above the maximum 100} \
    nfet_length_below       nfet      [dict replace $nfet_ok l 0.145]                {parameter l = 0.145 is below the minimum 0.15} \
    nfet_zero_fingers       nfet      [dict replace $nfet_ok nf 0]                   {parameter nf = 0 is below the minimum 1} \
    nfet_width_garbled      nfet      [dict replace $nfet_ok w abc]                  {parameter w = 'abc' is not a number} \
    nfet_width_empty        nfet      [dict replace $nfet_ok w {}]                   {parameter w = '' is not a number} \
    nfet_width_off_grid     nfet      [dict replace $nfet_ok w 0.421]                {parameter w = 0.421 is off the 0.005 um grid} \
    nfet_fingers_fraction   nfet      [dict replace $nfet_ok nf 1.5]                 {parameter nf = '1.5' is not an integer} \
    nfet_dummies_negative   nfet      [dict replace $nfet_ok dummies -1]             {parameter dummies = -1 is below the minimum 0} \
    nfet_dummies_odd        nfet      [dict replace $nfet_ok dummies 1]              {parameter nf = 1 must be even when dummies are drawn} \
    nfet_wrong_kit          nfet      [dict replace $nfet_ok device nokit_nfet]      {parameter device = 'nokit_nfet' is not a known n-channel device} \
    nfet_missing_length     nfet      [dict remove $nfet_ok l]                       {parameter l is missing} \
    nfet_unknown_parameter  nfet      [dict replace $nfet_ok m 2]                    {parameter m is not known} \
    pair_at_minimum         nfet_pair $pair_ok                                        draws \
    pair_centroid_minimum   nfet_pair [dict replace $pair_ok nf 4 pattern common_centroid] draws \
    pair_fingers_below      nfet_pair [dict replace $pair_ok nf 1]                   {parameter nf = 1 is below the minimum 2} \
    pair_interdigitated_odd nfet_pair [dict replace $pair_ok nf 3]                   {parameter nf = 3 must be even} \
    pair_centroid_six       nfet_pair [dict replace $pair_ok nf 6 pattern common_centroid] {parameter nf = 6 must be a multiple of 4} \
    pair_pattern_unknown    nfet_pair [dict replace $pair_ok pattern ABBA]           {parameter pattern = 'ABBA' is not interdigitated or common_centroid} \
    pair_length_below       nfet_pair [dict replace $pair_ok l 0.145]                {parameter l = 0.145 is below the minimum 0.15} \
    pair_wrong_kit          nfet_pair [dict replace $pair_ok device nokit_nfet]      {parameter device = 'nokit_nfet' is not a known n-channel device} \
    ring_p                  guard_ring $ring_ok                                       draws \
    ring_n                  guard_ring [dict replace $ring_ok type n]                draws \
    ring_type_unknown       guard_ring [dict replace $ring_ok type x]                {parameter type = 'x' is not p or n} \
    ring_box_empty          guard_ring [dict replace $ring_ok box {0 0 0 1}]         {parameter box = '0 0 0 1' is empty} \
    ring_box_garbled        guard_ring [dict replace $ring_ok box {0 0 one 1}]       {parameter box = '0 0 one 1' is not four numbers} \
    ring_box_short          guard_ring [dict replace $ring_ok box {0 0 1}]           {parameter box = '0 0 1' is not four numbers} \
    ring_net_garbled        guard_ring [dict replace $ring_ok net {V SS}]            {parameter net = 'V SS' is not a net name} \
]
