=======  ==========  ========  ===============  ===============  ================  ================  =====  =====
Process  Supply (V)  Temp (C)  fc code 0 (MHz)  fc code 7 (MHz)  fc error min (%)  fc error max (%)  Q min  Q max
=======  ==========  ========  ===============  ===============  ================  ================  =====  =====
tt       1.08        -40       0.505            4.077            +1.1              +1.9              0.710  0.723
tt       1.08        27        0.487            3.918            -2.7              -2.1              0.702  0.717
tt       1.08        85        0.459            3.633            -9.4              -8.1              0.685  0.705
tt       1.20        -40       0.508            4.097            +1.6              +2.4              0.712  0.725
tt       1.20        27        0.491            3.951            -1.9              -1.2              0.707  0.722
tt       1.20        85        0.470            3.721            -7.3              -6.0              0.700  0.719
tt       1.32        -40       0.510            4.111            +2.0              +2.8              0.712  0.726
tt       1.32        27        0.493            3.966            -1.5              -0.9              0.708  0.724
tt       1.32        85        0.472            3.742            -6.8              -5.5              0.703  0.722
ss       1.08        -40       0.448            3.594            -10.3             -10.2             0.703  0.710
ss       1.08        27        0.433            3.468            -13.5             -13.3             0.695  0.704
ss       1.08        85        0.404            3.212            -19.7             -19.2             0.679  0.691
ss       1.20        -40       0.451            3.613            -9.8              -9.7              0.705  0.712
ss       1.20        27        0.437            3.501            -12.7             -12.5             0.700  0.709
ss       1.20        85        0.415            3.305            -17.4             -17.0             0.695  0.706
ss       1.32        -40       0.452            3.625            -9.5              -9.4              0.706  0.713
ss       1.32        27        0.438            3.515            -12.3             -12.1             0.702  0.711
ss       1.32        85        0.418            3.326            -16.9             -16.5             0.698  0.709
ff       1.08        -40       0.575            4.668            +14.9             +16.7             0.718  0.739
ff       1.08        27        0.553            4.462            +10.3             +11.5             0.710  0.733
ff       1.08        85        0.530            4.124            +2.7              +5.9              0.690  0.721
ff       1.20        -40       0.578            4.690            +15.5             +17.3             0.720  0.741
ff       1.20        27        0.557            4.498            +11.2             +12.5             0.715  0.738
ff       1.20        85        0.539            4.209            +4.8              +7.9              0.703  0.735
ff       1.32        -40       0.580            4.705            +15.9             +17.6             0.721  0.742
ff       1.32        27        0.559            4.515            +11.6             +12.9             0.716  0.739
ff       1.32        85        0.542            4.231            +5.3              +8.4              0.705  0.737
=======  ==========  ========  ===============  ===============  ================  ================  =====  =====
