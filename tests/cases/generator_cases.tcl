# ------------------------------------------------------------------------
# generator_cases.tcl : parameter cases for the rfcells generators
# ------------------------------------------------------------------------
# name generator params expect, where expect is "draws" or a pattern that
# the error message must match. Values just past a limit sit one grid
# step (0.005 um) or one count beyond it.

set nfet_ok {device nfet_01v8_lvt w 0.42 l 0.15 nf 1 dummies 0}
set pair_ok {device nfet_01v8_lvt w 0.42 l 0.15 nf 2 dummies 0 pattern interdigitated}
set ring_ok {type p net VSS box {0 0 1 1}}
set pfet_ok {device pfet_01v8_hvt w 0.42 l 0.15 nf 1 dummies 0 well VDD}
set mirror_ok {device pfet_01v8_lvt w 0.42 l 0.35 nf 2 ratio 1 dummies 0 well VDDI}
set via_ok {bottom li top met1 w 0.29 h 0.29 net A}
set res_ok {w 0.35 l 0.51 units 1 connect series dummies 0 body VSS}
set mim_ok {w 2 l 2 rows 1 columns 1}

set generator_cases [list \
    nfet_at_minimum         nfet      $nfet_ok                                        draws \
    nfet_std_at_minimum     nfet      [dict replace $nfet_ok device nfet_01v8]       draws \
    nfet_at_width_maximum   nfet      [dict replace $nfet_ok w 27.18]                draws \
    nfet_long_at_width_maximum nfet   [dict replace $nfet_ok w 27.18 l 100 nf 40 dummies 1] draws \
    nfet_std_at_width_maximum nfet    [dict replace $nfet_ok device nfet_01v8 w 27.18] draws \
    nfet_dummies_even       nfet      [dict replace $nfet_ok nf 2 dummies 1]         draws \
    nfet_width_below        nfet      [dict replace $nfet_ok w 0.415]                {parameter w = 0.415 is below the minimum 0.42} \
    nfet_width_above        nfet      [dict replace $nfet_ok w 27.185]               {parameter w = 27.185 is above the maximum 27.18} \
    nfet_std_width_above    nfet      [dict replace $nfet_ok device nfet_01v8 w 27.185] {parameter w = 27.185 is above the maximum 27.18} \
    nfet_width_model_maximum nfet     [dict replace $nfet_ok w 100]                  {parameter w = 100 is above the maximum 27.18} \
    nfet_width_model_above  nfet      [dict replace $nfet_ok w 100.005]              {parameter w = 100.005 is above the maximum 27.18} \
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
    pair_at_width_maximum   nfet_pair [dict replace $pair_ok w 26.72]                draws \
    pair_centroid_at_width_maximum nfet_pair [dict replace $pair_ok w 26.72 nf 8 dummies 1 pattern common_centroid] draws \
    pair_width_above        nfet_pair [dict replace $pair_ok w 26.725]               {parameter w = 26.725 is above the maximum 26.72} \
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
    ring_at_least_width     guard_ring [dict replace $ring_ok box {0 0 0.27 1}]      draws \
    ring_n_at_least_height  guard_ring [dict replace $ring_ok type n box {0 0 1 0.27}] draws \
    ring_box_narrow         guard_ring [dict replace $ring_ok box {0 0 0.265 1}]     {parameter box = '0 0 0.265 1' is 0.265 um wide, below the minimum 0.27 um} \
    ring_n_box_low          guard_ring [dict replace $ring_ok type n box {0 0 1 0.265}] {parameter box = '0 0 1 0.265' is 0.265 um tall, below the minimum 0.27 um} \
    ring_at_least_area      guard_ring [dict replace $ring_ok box {0 0 0.28 0.5}]    draws \
    ring_n_at_least_area    guard_ring [dict replace $ring_ok type n box {0 0 0.5 0.28}] draws \
    ring_box_small_area     guard_ring [dict replace $ring_ok box {0 0 0.27 0.515}]  {parameter box = '0 0 0.27 0.515' holds 0.13905 um2, below the minimum 0.14 um2} \
    pfet_at_minimum         pfet      $pfet_ok                                        draws \
    pfet_std_at_minimum     pfet      [dict replace $pfet_ok device pfet_01v8]       draws \
    pfet_lvt_at_minimum     pfet      [dict replace $pfet_ok device pfet_01v8_lvt l 0.35] draws \
    pfet_at_width_maximum   pfet      [dict replace $pfet_ok w 27.09 nf 2 dummies 1] draws \
    pfet_long_at_width_maximum pfet   [dict replace $pfet_ok w 27.09 l 100 nf 40 dummies 1] draws \
    pfet_lvt_at_width_maximum pfet    [dict replace $pfet_ok device pfet_01v8_lvt l 0.35 w 27.09] draws \
    pfet_width_below        pfet      [dict replace $pfet_ok w 0.415]                {parameter w = 0.415 is below the minimum 0.42} \
    pfet_width_above        pfet      [dict replace $pfet_ok w 27.095]               {parameter w = 27.095 is above the maximum 27.09} \
    pfet_lvt_width_above    pfet      [dict replace $pfet_ok device pfet_01v8_lvt l 0.35 w 27.095] {parameter w = 27.095 is above the maximum 27.09} \
    pfet_width_model_maximum pfet     [dict replace $pfet_ok w 100 nf 2 dummies 1]   {parameter w = 100 is above the maximum 27.09} \
    pfet_width_model_above  pfet      [dict replace $pfet_ok w 100.005]              {parameter w = 100.005 is above the maximum 27.09} \
    pfet_length_below       pfet      [dict replace $pfet_ok l 0.145]                {parameter l = 0.145 is below the minimum 0.15} \
    pfet_lvt_length_below   pfet      [dict replace $pfet_ok device pfet_01v8_lvt l 0.345] {parameter l = 0.345 is below the minimum 0.35} \
    pfet_zero_fingers       pfet      [dict replace $pfet_ok nf 0]                   {parameter nf = 0 is below the minimum 1} \
    pfet_dummies_odd        pfet      [dict replace $pfet_ok dummies 1]              {parameter nf = 1 must be even when dummies are drawn} \
    pfet_wrong_kit          pfet      [dict replace $pfet_ok device nokit_pfet]      {parameter device = 'nokit_pfet' is not a known p-channel device} \
    pfet_nfet_device        pfet      [dict replace $pfet_ok device nfet_01v8]       {parameter device = 'nfet_01v8' is not a known p-channel device} \
    pfet_well_terminal      pfet      [dict replace $pfet_ok well S]                 {parameter well = 'S' names a device terminal} \
    pfet_well_missing       pfet      [dict remove $pfet_ok well]                    {parameter well is missing} \
    nfet_pfet_device        nfet      [dict replace $nfet_ok device pfet_01v8]       {parameter device = 'pfet_01v8' is not a known n-channel device} \
    mirror_at_minimum       pfet_mirror $mirror_ok                                    draws \
    mirror_length_below     pfet_mirror [dict replace $mirror_ok l 0.34]             {parameter l = 0.34 is below the minimum 0.35} \
    mirror_ratio_zero       pfet_mirror [dict replace $mirror_ok ratio 0]            {parameter ratio = 0 is below the minimum 1} \
    mirror_ratio_garbled    pfet_mirror [dict replace $mirror_ok ratio x]            {parameter ratio = 'x' is not an integer} \
    mirror_width_below      pfet_mirror [dict replace $mirror_ok w 0.415]            {parameter w = 0.415 is below the minimum 0.42} \
    mirror_at_width_maximum pfet_mirror [dict replace $mirror_ok w 26.63 ratio 8 dummies 1] draws \
    mirror_width_above      pfet_mirror [dict replace $mirror_ok w 26.635]           {parameter w = 26.635 is above the maximum 26.63} \
    mirror_fingers_odd      pfet_mirror [dict replace $mirror_ok nf 3]               {parameter nf = 3 must be even} \
    mirror_fingers_below    pfet_mirror [dict replace $mirror_ok nf 1]               {parameter nf = 1 is below the minimum 2} \
    mirror_wrong_kit        pfet_mirror [dict replace $mirror_ok device nokit_pfet]  {parameter device = 'nokit_pfet' is not a known p-channel device} \
    mirror_not_lvt          pfet_mirror [dict replace $mirror_ok device pfet_01v8]   {parameter device = 'pfet_01v8' is not pfet_01v8_lvt} \
    mirror_well_terminal    pfet_mirror [dict replace $mirror_ok well GO]            {parameter well = 'GO' names a device terminal} \
    mirror_well_other       pfet_mirror [dict replace $mirror_ok well D]             draws \
    via_li_met1_minimum     via_stack $via_ok                                         draws \
    via_li_met1_below       via_stack [dict replace $via_ok w 0.285]                 {parameter w = 0.285 is below the minimum 0.29} \
    via_li_met2_minimum     via_stack [dict replace $via_ok top met2 w 0.32 h 0.32]  draws \
    via_li_met2_below       via_stack [dict replace $via_ok top met2 w 0.32 h 0.315] {parameter h = 0.315 is below the minimum 0.32} \
    via_met2_met3_minimum   via_stack [dict replace $via_ok bottom met2 top met3 w 0.37 h 0.65] draws \
    via_met3_area_below     via_stack [dict replace $via_ok bottom met2 top met3 w 0.37 h 0.645] {below the minimum 0.24 um2} \
    via_li_met5_minimum     via_stack [dict replace $via_ok top met5 w 2 h 2]        draws \
    via_met5_width_below    via_stack [dict replace $via_ok top met5 w 1.595 h 3]    {parameter w = 1.595 is below the minimum 1.6} \
    via_met5_area_below     via_stack [dict replace $via_ok top met5 w 2 h 1.995]    {below the minimum 4.00 um2} \
    via_top_not_above       via_stack [dict replace $via_ok bottom met2 top met1]    {parameter top = 'met1' is not above bottom = 'met2'} \
    via_bottom_unknown      via_stack [dict replace $via_ok bottom met6]             {parameter bottom = 'met6' is not li, met1, met2, met3 or met4} \
    via_top_unknown         via_stack [dict replace $via_ok top poly]                {parameter top = 'poly' is not met1 to met5} \
    via_width_garbled       via_stack [dict replace $via_ok w wide]                  {parameter w = 'wide' is not a number} \
    res_at_minimum          res_array $res_ok                                         draws \
    res_widest_parallel     res_array [dict replace $res_ok w 5.73 units 2 connect parallel dummies 1] draws \
    res_series_even         res_array [dict replace $res_ok units 4 dummies 2]       draws \
    res_width_not_kit       res_array [dict replace $res_ok w 0.5]                   {parameter w = 0.5 is not a res_high_po width} \
    res_width_near_kit      res_array [dict replace $res_ok w 0.355]                 {parameter w = 0.355 is not a res_high_po width} \
    res_width_garbled       res_array [dict replace $res_ok w narrow]                {parameter w = 'narrow' is not a number} \
    res_length_below        res_array [dict replace $res_ok l 0.505]                 {parameter l = 0.505 is below the minimum 0.51} \
    res_zero_units          res_array [dict replace $res_ok units 0]                 {parameter units = 0 is below the minimum 1} \
    res_connect_unknown     res_array [dict replace $res_ok connect ladder]          {parameter connect = 'ladder' is not series or parallel} \
    res_body_terminal       res_array [dict replace $res_ok body A]                  {parameter body = 'A' names a resistor terminal} \
    mim_at_minimum          mim_cap   $mim_ok                                         draws \
    mim_at_maximum          mim_cap   [dict replace $mim_ok w 30 l 30]               draws \
    mim_unit_below          mim_cap   [dict replace $mim_ok w 1.995]                 {parameter w = 1.995 is below the minimum 2} \
    mim_unit_above          mim_cap   [dict replace $mim_ok l 30.005]                {parameter l = 30.005 is above the maximum 30} \
    mim_zero_rows           mim_cap   [dict replace $mim_ok rows 0]                  {parameter rows = 0 is below the minimum 1} \
    mim_zero_columns        mim_cap   [dict replace $mim_ok columns 0]               {parameter columns = 0 is below the minimum 1} \
    mim_unit_garbled        mim_cap   [dict replace $mim_ok w {}]                    {parameter w = '' is not a number} \
]

# Cells of a seeded draw (seed 2412) that failed the kit's DRC before the
# width limits and the ring's least box were set.
lappend generator_cases \
    seed_nfet_lvt_81        nfet      {device nfet_01v8_lvt w 81 l 3.095 nf 18 dummies 1}      {parameter w = 81 is above the maximum 27.18} \
    seed_nfet_lvt_29        nfet      {device nfet_01v8_lvt w 29.73 l 16.99 nf 25 dummies 0}   {parameter w = 29.73 is above the maximum 27.18} \
    seed_nfet_std_84        nfet      {device nfet_01v8 w 84.905 l 18.82 nf 12 dummies 3}      {parameter w = 84.905 is above the maximum 27.18} \
    seed_pair_33            nfet_pair {device nfet_01v8_lvt w 33.605 l 6.705 nf 10 dummies 1 pattern interdigitated} {parameter w = 33.605 is above the maximum 26.72} \
    seed_nfet_stack_62      nfet      {device nfet_01v8_lvt w 62.355 l 3.54 nf 32 dummies 3}   {parameter w = 62.355 is above the maximum 27.18} \
    seed_ring_thin          guard_ring {type n net VDD box {0 0 0.005 10.185}}                 {parameter box = '0 0 0.005 10.185' is 0.005 um wide, below the minimum 0.27 um}

# name, rule overrides, generator, params, expect: a rule value raised
# just past what the drawing plan gives must stop the generator, and one
# raised exactly to it must still draw.
set rule_cases [list \
    column_space_at       {met1.space 0.17}      nfet $nfet_ok draws \
    column_space_past     {met1.space 0.175}     nfet $nfet_ok {column spacing is 0.17 um, below met1.space of 0.175 um} \
    strap_space_at        {poly.space 0.22}      nfet $nfet_ok draws \
    strap_space_past      {poly.space 0.225}     nfet $nfet_ok {gate strap to next finger is 0.22 um, below poly.space of 0.225 um} \
    ring_implant_at       {psdm.tap.encl 0.145}  pfet $pfet_ok draws \
    ring_implant_past     {psdm.tap.encl 0.15}   pfet $pfet_ok {ring clearance leaves no room for the nsdm and psdm edges} \
    reach_at              {lu.tap.dist 14.995}   nfet [dict replace $nfet_ok w 27.17] draws \
    reach_past            {lu.tap.dist 14.995}   nfet [dict replace $nfet_ok w 27.18] {parameter w = 27.18 is above the maximum 27.17} \
    reach_pfet_past       {lu.tap.dist 14.995}   pfet [dict replace $pfet_ok w 27.09] {parameter w = 27.09 is above the maximum 27.08} \
    hole_area_at          {met1.hole.area 1}     guard_ring $ring_ok draws \
    hole_area_past        {met1.hole.area 1.005} guard_ring $ring_ok {parameter box = '0 0 1 1' holds 1 um2, below the minimum 1.005 um2} \
    hole_space_past       {tap.space 1.005}      guard_ring $ring_ok {parameter box = '0 0 1 1' is 1 um wide, below the minimum 1.005 um} \
]
