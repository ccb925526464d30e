# Time step collapse with an ideal choke

The first optimum-load runs used a 1 uH choke and a 1 uF DC block with gear integration. After the switch turned off, ngspice cut the time step to below 1 fs and needed four minutes for 0.45 ns, although no node moved fast. Trapezoidal integration, or a 100 nH choke with a 10 nF block, ran the same case in under a second. The sweep uses 100 nH and 10 nF, which still change the load current by less than 1% over a pulse.

A copy of the switched-off stack that was kept in the same deck for an AC run stopped a later transient with "timestep too small" at its drain source. The AC run of the drain capacitance therefore has a deck of its own.
