# Corner fit chose the first-order limit from the parameter spread

The corner fit first dropped to the first-order limit when the fitted ratio w_hp / w_p was under three times its standard error from the linearized covariance. On plain exponentials with 0.2 mV of noise, 20 seeds gave ratios of up to 9.9 times that error, so the fit reported a meaningless f_p of a few kHz and traded it against f_hp by up to 0.6 %. The covariance is poor here because w_hp and the ratio become collinear as the ratio goes to zero. The fit now fits both models and keeps the second pole only where it lowers the squared residual by more than 25 times the residual variance. On the same seeds that figure stayed under 10 for plain exponentials and for f_p at 3 kHz and 100 kHz, and it was above 1000 for f_p at 1 kHz and below.
