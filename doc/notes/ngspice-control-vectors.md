# ngspice control loops that reuse stale values

Two traps in the .control language made a sweep run through all its codes while it measured nothing.

The `<` character in a `let` expression is taken as input redirection, so `let level = high*(coarse < 1)` silently gives 0. Use `lt`, `le`, `gt` and `ge` instead.

A vector created with `let` after an analysis lives in that analysis plot, and it is lost when the plot is destroyed. Create every result vector in the constant plot before the first analysis, set a sentinel before each analysis, and run `destroy all` after reading the result. An analysis that fails then leaves the sentinel, and the deck can stop with `quit 1` instead of reusing an earlier code's value.
