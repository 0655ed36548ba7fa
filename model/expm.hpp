// Small dense matrices and the matrix exponential
#pragma once

#include <array>
#include <cmath>
#include <utility>

namespace hushspur {

template <int n>
struct Matrix {
  std::array<double, n * n> value{};

  double& operator()(int row, int column) { return value[row * n + column]; }
  double operator()(int row, int column) const { return value[row * n + column]; }

  static Matrix identity() {
    Matrix result;
    for (int i = 0; i < n; ++i) result(i, i) = 1.0;
    return result;
  }

  Matrix operator*(const Matrix& other) const {
    Matrix result;
    for (int i = 0; i < n; ++i)
      for (int k = 0; k < n; ++k) {
        const double a = value[i * n + k];
        for (int j = 0; j < n; ++j) result.value[i * n + j] += a * other.value[k * n + j];
      }
    return result;
  }

  std::array<double, n> operator*(const std::array<double, n>& x) const {
    std::array<double, n> result{};
    for (int i = 0; i < n; ++i)
      for (int j = 0; j < n; ++j) result[i] += value[i * n + j] * x[j];
    return result;
  }

  double norm_one() const {
    double largest = 0.0;
    for (int j = 0; j < n; ++j) {
      double sum = 0.0;
      for (int i = 0; i < n; ++i) sum += std::fabs(value[i * n + j]);
      if (sum > largest) largest = sum;
    }
    return largest;
  }
};

// Solves a x = b for every column of b, by elimination with partial pivoting.
template <int n>
Matrix<n> solve(Matrix<n> a, Matrix<n> b) {
  for (int k = 0; k < n; ++k) {
    int pivot = k;
    for (int i = k + 1; i < n; ++i)
      if (std::fabs(a(i, k)) > std::fabs(a(pivot, k))) pivot = i;
    if (pivot != k)
      for (int j = 0; j < n; ++j) {
        std::swap(a(k, j), a(pivot, j));
        std::swap(b(k, j), b(pivot, j));
      }
    for (int i = k + 1; i < n; ++i) {
      const double factor = a(i, k) / a(k, k);
      if (factor == 0.0) continue;
      for (int j = k; j < n; ++j) a(i, j) -= factor * a(k, j);
      for (int j = 0; j < n; ++j) b(i, j) -= factor * b(k, j);
    }
  }
  for (int k = n - 1; k >= 0; --k)
    for (int j = 0; j < n; ++j) {
      double sum = b(k, j);
      for (int i = k + 1; i < n; ++i) sum -= a(k, i) * b(i, j);
      b(k, j) = sum / a(k, k);
    }
  return b;
}

// exp(a) by the degree-13 Pade approximant with scaling and squaring
// (Higham, The Scaling and Squaring Method for the Matrix Exponential
// Revisited, Section 3).
template <int n>
Matrix<n> expm(const Matrix<n>& a) {
  constexpr double theta = 5.371920351148152;
  constexpr double b[] = {64764752532480000.0, 32382376266240000.0, 7771770303897600.0, 1187353796428800.0,
                          129060195264000.0,   10559470521600.0,    670442572800.0,     33522128640.0,
                          1323241920.0,        40840800.0,          960960.0,           16380.0,
                          182.0,               1.0};

  int squarings = 0;
  const double norm = a.norm_one();
  if (norm > theta) squarings = static_cast<int>(std::ceil(std::log2(norm / theta)));
  Matrix<n> x = a;
  if (squarings > 0) {
    const double scale = std::ldexp(1.0, -squarings);
    for (double& v : x.value) v *= scale;
  }

  const Matrix<n> x2 = x * x, x4 = x2 * x2, x6 = x4 * x2;
  Matrix<n> high_odd, low_odd, high_even, low_even;
  for (int i = 0; i < n * n; ++i) {
    high_odd.value[i] = b[13] * x6.value[i] + b[11] * x4.value[i] + b[9] * x2.value[i];
    low_odd.value[i] = b[7] * x6.value[i] + b[5] * x4.value[i] + b[3] * x2.value[i];
    high_even.value[i] = b[12] * x6.value[i] + b[10] * x4.value[i] + b[8] * x2.value[i];
    low_even.value[i] = b[6] * x6.value[i] + b[4] * x4.value[i] + b[2] * x2.value[i];
  }
  for (int i = 0; i < n; ++i) {
    low_odd(i, i) += b[1];
    low_even(i, i) += b[0];
  }
  Matrix<n> odd = x6 * high_odd;
  for (int i = 0; i < n * n; ++i) odd.value[i] += low_odd.value[i];
  const Matrix<n> u = x * odd;
  Matrix<n> v = x6 * high_even;
  for (int i = 0; i < n * n; ++i) v.value[i] += low_even.value[i];

  Matrix<n> denominator, numerator;
  for (int i = 0; i < n * n; ++i) {
    denominator.value[i] = v.value[i] - u.value[i];
    numerator.value[i] = v.value[i] + u.value[i];
  }
  Matrix<n> result = solve(denominator, numerator);
  for (int i = 0; i < squarings; ++i) result = result * result;
  return result;
}

}  // namespace hushspur
