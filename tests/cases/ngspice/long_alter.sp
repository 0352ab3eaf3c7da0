rc with an alter of its source to a PWL of 1200 values, over ngspice's 1000 words a command
v1 a 0 pwl(0 0 1n 1)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 2n
alter @v1[pwl] = [ 0.000e+00 0 1.000e-11 1 2.000e-11 0 3.000e-11 1 4.000e-11 0 5.000e-11 1 6.000e-11 0 7.000e-11 1 8.000e-11 0 9.000e-11 1 1.000e-10 0 1.100e-10 1 1.200e-10 0 1.300e-10 1 1.400e-10 0 1.500e-10 1 1.600e-10 0 1.700e-10 1 1.800e-10 0 1.900e-10 1 2.000e-10 0 2.100e-10 1 2.200e-10 0 2.300e-10 1 2.400e-10 0 2.500e-10 1 2.600e-10 0 2.700e-10 1 2.800e-10 0 2.900e-10 1 3.000e-10 0 3.100e-10 1 3.200e-10 0 3.300e-10 1 3.400e-10 0 3.500e-10 1 3.600e-10 0 3.700e-10 1 3.800e-10 0 3.900e-10 1 4.000e-10 0 4.100e-10 1 4.200e-10 0 4.300e-10 1 4.400e-10 0 4.500e-10 1 4.600e-10 0 4.700e-10 1 4.800e-10 0 4.900e-10 1 5.000e-10 0 5.100e-10 1 5.200e-10 0 5.300e-10 1 5.400e-10 0 5.500e-10 1 5.600e-10 0 5.700e-10 1 5.800e-10 0 5.900e-10 1 6.000e-10 0 6.100e-10 1 6.200e-10 0 6.300e-10 1 6.400e-10 0 6.500e-10 1 6.600e-10 0 6.700e-10 1 6.800e-10 0 6.900e-10 1 7.000e-10 0 7.100e-10 1 7.200e-10 0 7.300e-10 1 7.400e-10 0 7.500e-10 1 7.600e-10 0 7.700e-10 1 7.800e-10 0 7.900e-10 1 8.000e-10 0 8.100e-10 1 8.200e-10 0 8.300e-10 1 8.400e-10 0 8.500e-10 1 8.600e-10 0 8.700e-10 1 8.800e-10 0 8.900e-10 1 9.000e-10 0 9.100e-10 1 9.200e-10 0 9.300e-10 1 9.400e-10 0 9.500e-10 1 9.600e-10 0 9.700e-10 1 9.800e-10 0 9.900e-10 1 1.000e-09 0 1.010e-09 1 1.020e-09 0 1.030e-09 1 1.040e-09 0 1.050e-09 1 1.060e-09 0 1.070e-09 1 1.080e-09 0 1.090e-09 1 1.100e-09 0 1.110e-09 1 1.120e-09 0 1.130e-09 1 1.140e-09 0 1.150e-09 1 1.160e-09 0 1.170e-09 1 1.180e-09 0 1.190e-09 1 1.200e-09 0 1.210e-09 1 1.220e-09 0 1.230e-09 1 1.240e-09 0 1.250e-09 1 1.260e-09 0 1.270e-09 1 1.280e-09 0 1.290e-09 1 1.300e-09 0 1.310e-09 1 1.320e-09 0 1.330e-09 1 1.340e-09 0 1.350e-09 1 1.360e-09 0 1.370e-09 1 1.380e-09 0 1.390e-09 1 1.400e-09 0 1.410e-09 1 1.420e-09 0 1.430e-09 1 1.440e-09 0 1.450e-09 1 1.460e-09 0 1.470e-09 1 1.480e-09 0 1.490e-09 1 1.500e-09 0 1.510e-09 1 1.520e-09 0 1.530e-09 1 1.540e-09 0 1.550e-09 1 1.560e-09 0 1.570e-09 1 1.580e-09 0 1.590e-09 1 1.600e-09 0 1.610e-09 1 1.620e-09 0 1.630e-09 1 1.640e-09 0 1.650e-09 1 1.660e-09 0 1.670e-09 1 1.680e-09 0 1.690e-09 1 1.700e-09 0 1.710e-09 1 1.720e-09 0 1.730e-09 1 1.740e-09 0 1.750e-09 1 1.760e-09 0 1.770e-09 1 1.780e-09 0 1.790e-09 1 1.800e-09 0 1.810e-09 1 1.820e-09 0 1.830e-09 1 1.840e-09 0 1.850e-09 1 1.860e-09 0 1.870e-09 1 1.880e-09 0 1.890e-09 1 1.900e-09 0 1.910e-09 1 1.920e-09 0 1.930e-09 1 1.940e-09 0 1.950e-09 1 1.960e-09 0 1.970e-09 1 1.980e-09 0 1.990e-09 1 2.000e-09 0 2.010e-09 1 2.020e-09 0 2.030e-09 1 2.040e-09 0 2.050e-09 1 2.060e-09 0 2.070e-09 1 2.080e-09 0 2.090e-09 1 2.100e-09 0 2.110e-09 1 2.120e-09 0 2.130e-09 1 2.140e-09 0 2.150e-09 1 2.160e-09 0 2.170e-09 1 2.180e-09 0 2.190e-09 1 2.200e-09 0 2.210e-09 1 2.220e-09 0 2.230e-09 1 2.240e-09 0 2.250e-09 1 2.260e-09 0 2.270e-09 1 2.280e-09 0 2.290e-09 1 2.300e-09 0 2.310e-09 1 2.320e-09 0 2.330e-09 1 2.340e-09 0 2.350e-09 1 2.360e-09 0 2.370e-09 1 2.380e-09 0 2.390e-09 1 2.400e-09 0 2.410e-09 1 2.420e-09 0 2.430e-09 1 2.440e-09 0 2.450e-09 1 2.460e-09 0 2.470e-09 1 2.480e-09 0 2.490e-09 1 2.500e-09 0 2.510e-09 1 2.520e-09 0 2.530e-09 1 2.540e-09 0 2.550e-09 1 2.560e-09 0 2.570e-09 1 2.580e-09 0 2.590e-09 1 2.600e-09 0 2.610e-09 1 2.620e-09 0 2.630e-09 1 2.640e-09 0 2.650e-09 1 2.660e-09 0 2.670e-09 1 2.680e-09 0 2.690e-09 1 2.700e-09 0 2.710e-09 1 2.720e-09 0 2.730e-09 1 2.740e-09 0 2.750e-09 1 2.760e-09 0 2.770e-09 1 2.780e-09 0 2.790e-09 1 2.800e-09 0 2.810e-09 1 2.820e-09 0 2.830e-09 1 2.840e-09 0 2.850e-09 1 2.860e-09 0 2.870e-09 1 2.880e-09 0 2.890e-09 1 2.900e-09 0 2.910e-09 1 2.920e-09 0 2.930e-09 1 2.940e-09 0 2.950e-09 1 2.960e-09 0 2.970e-09 1 2.980e-09 0 2.990e-09 1 3.000e-09 0 3.010e-09 1 3.020e-09 0 3.030e-09 1 3.040e-09 0 3.050e-09 1 3.060e-09 0 3.070e-09 1 3.080e-09 0 3.090e-09 1 3.100e-09 0 3.110e-09 1 3.120e-09 0 3.130e-09 1 3.140e-09 0 3.150e-09 1 3.160e-09 0 3.170e-09 1 3.180e-09 0 3.190e-09 1 3.200e-09 0 3.210e-09 1 3.220e-09 0 3.230e-09 1 3.240e-09 0 3.250e-09 1 3.260e-09 0 3.270e-09 1 3.280e-09 0 3.290e-09 1 3.300e-09 0 3.310e-09 1 3.320e-09 0 3.330e-09 1 3.340e-09 0 3.350e-09 1 3.360e-09 0 3.370e-09 1 3.380e-09 0 3.390e-09 1 3.400e-09 0 3.410e-09 1 3.420e-09 0 3.430e-09 1 3.440e-09 0 3.450e-09 1 3.460e-09 0 3.470e-09 1 3.480e-09 0 3.490e-09 1 3.500e-09 0 3.510e-09 1 3.520e-09 0 3.530e-09 1 3.540e-09 0 3.550e-09 1 3.560e-09 0 3.570e-09 1 3.580e-09 0 3.590e-09 1 3.600e-09 0 3.610e-09 1 3.620e-09 0 3.630e-09 1 3.640e-09 0 3.650e-09 1 3.660e-09 0 3.670e-09 1 3.680e-09 0 3.690e-09 1 3.700e-09 0 3.710e-09 1 3.720e-09 0 3.730e-09 1 3.740e-09 0 3.750e-09 1 3.760e-09 0 3.770e-09 1 3.780e-09 0 3.790e-09 1 3.800e-09 0 3.810e-09 1 3.820e-09 0 3.830e-09 1 3.840e-09 0 3.850e-09 1 3.860e-09 0 3.870e-09 1 3.880e-09 0 3.890e-09 1 3.900e-09 0 3.910e-09 1 3.920e-09 0 3.930e-09 1 3.940e-09 0 3.950e-09 1 3.960e-09 0 3.970e-09 1 3.980e-09 0 3.990e-09 1 4.000e-09 0 4.010e-09 1 4.020e-09 0 4.030e-09 1 4.040e-09 0 4.050e-09 1 4.060e-09 0 4.070e-09 1 4.080e-09 0 4.090e-09 1 4.100e-09 0 4.110e-09 1 4.120e-09 0 4.130e-09 1 4.140e-09 0 4.150e-09 1 4.160e-09 0 4.170e-09 1 4.180e-09 0 4.190e-09 1 4.200e-09 0 4.210e-09 1 4.220e-09 0 4.230e-09 1 4.240e-09 0 4.250e-09 1 4.260e-09 0 4.270e-09 1 4.280e-09 0 4.290e-09 1 4.300e-09 0 4.310e-09 1 4.320e-09 0 4.330e-09 1 4.340e-09 0 4.350e-09 1 4.360e-09 0 4.370e-09 1 4.380e-09 0 4.390e-09 1 4.400e-09 0 4.410e-09 1 4.420e-09 0 4.430e-09 1 4.440e-09 0 4.450e-09 1 4.460e-09 0 4.470e-09 1 4.480e-09 0 4.490e-09 1 4.500e-09 0 4.510e-09 1 4.520e-09 0 4.530e-09 1 4.540e-09 0 4.550e-09 1 4.560e-09 0 4.570e-09 1 4.580e-09 0 4.590e-09 1 4.600e-09 0 4.610e-09 1 4.620e-09 0 4.630e-09 1 4.640e-09 0 4.650e-09 1 4.660e-09 0 4.670e-09 1 4.680e-09 0 4.690e-09 1 4.700e-09 0 4.710e-09 1 4.720e-09 0 4.730e-09 1 4.740e-09 0 4.750e-09 1 4.760e-09 0 4.770e-09 1 4.780e-09 0 4.790e-09 1 4.800e-09 0 4.810e-09 1 4.820e-09 0 4.830e-09 1 4.840e-09 0 4.850e-09 1 4.860e-09 0 4.870e-09 1 4.880e-09 0 4.890e-09 1 4.900e-09 0 4.910e-09 1 4.920e-09 0 4.930e-09 1 4.940e-09 0 4.950e-09 1 4.960e-09 0 4.970e-09 1 4.980e-09 0 4.990e-09 1 5.000e-09 0 5.010e-09 1 5.020e-09 0 5.030e-09 1 5.040e-09 0 5.050e-09 1 5.060e-09 0 5.070e-09 1 5.080e-09 0 5.090e-09 1 5.100e-09 0 5.110e-09 1 5.120e-09 0 5.130e-09 1 5.140e-09 0 5.150e-09 1 5.160e-09 0 5.170e-09 1 5.180e-09 0 5.190e-09 1 5.200e-09 0 5.210e-09 1 5.220e-09 0 5.230e-09 1 5.240e-09 0 5.250e-09 1 5.260e-09 0 5.270e-09 1 5.280e-09 0 5.290e-09 1 5.300e-09 0 5.310e-09 1 5.320e-09 0 5.330e-09 1 5.340e-09 0 5.350e-09 1 5.360e-09 0 5.370e-09 1 5.380e-09 0 5.390e-09 1 5.400e-09 0 5.410e-09 1 5.420e-09 0 5.430e-09 1 5.440e-09 0 5.450e-09 1 5.460e-09 0 5.470e-09 1 5.480e-09 0 5.490e-09 1 5.500e-09 0 5.510e-09 1 5.520e-09 0 5.530e-09 1 5.540e-09 0 5.550e-09 1 5.560e-09 0 5.570e-09 1 5.580e-09 0 5.590e-09 1 5.600e-09 0 5.610e-09 1 5.620e-09 0 5.630e-09 1 5.640e-09 0 5.650e-09 1 5.660e-09 0 5.670e-09 1 5.680e-09 0 5.690e-09 1 5.700e-09 0 5.710e-09 1 5.720e-09 0 5.730e-09 1 5.740e-09 0 5.750e-09 1 5.760e-09 0 5.770e-09 1 5.780e-09 0 5.790e-09 1 5.800e-09 0 5.810e-09 1 5.820e-09 0 5.830e-09 1 5.840e-09 0 5.850e-09 1 5.860e-09 0 5.870e-09 1 5.880e-09 0 5.890e-09 1 5.900e-09 0 5.910e-09 1 5.920e-09 0 5.930e-09 1 5.940e-09 0 5.950e-09 1 5.960e-09 0 5.970e-09 1 5.980e-09 0 5.990e-09 1 ]
tran 10p 2n
rusage totiter
.endc
.end
