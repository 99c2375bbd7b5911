# phase_window bench: comparison read as redirection

In the first fe_pfd deck the window result was computed with `let rose = window_p40 > half`. In an ngspice control line `>` redirects the output to a file, so the deck wrote a file named half and printed the peak voltage as if it were the flag. The deck now uses the `gt` operator, and every window figure prints 0 or 1.
