code_center = 32

[coefficients]
ratio_t1 = [2.4e-3, 1.5e-5, -2.0e-7]
ratio_t2 = [1.0e-6, 1.0e-8]
n_t0 = [1.75, -2.0e-3, 3.0e-5]
n_t1 = [-1.0e-3, 5.0e-6]
n_t2 = [0.0]
q_t0 = [3.0e-5, 2.0e-7]
q_t1 = [-6.0e-8]
q_t2 = [0.0]
alpha = [0.93, 1.5e-3, -2.0e-5]
