// Two RC sections in cascade
package rc_sections;

  // Advance v1 (first capacitor) and v2 (second) by dt with the input held at u.
  // The rates are a = 1/(R1 C1), b = 1/(R2 C1) and c = 1/(R2 C2). The solution
  // is exact, exp(A dt) = p A + q I from the two eigenvalues of A.
  task automatic advance(inout real v1, inout real v2, input real u, input real a, input real b,
                         input real c, input real dt);
    real trace, determinant, root, lambda1, lambda2, e1, e2, p, q, d1, d2;
    if (dt <= 0.0) return;
    trace = -(a + b + c);
    determinant = a * c;
    root = $sqrt(trace * trace - 4.0 * determinant);
    lambda1 = (trace + root) / 2.0;
    lambda2 = (trace - root) / 2.0;
    e1 = $exp(lambda1 * dt);
    e2 = $exp(lambda2 * dt);
    p = (e1 - e2) / (lambda1 - lambda2);
    q = (lambda1 * e2 - lambda2 * e1) / (lambda1 - lambda2);
    d1 = v1 - u;
    d2 = v2 - u;
    v1 = u + p * (-(a + b) * d1 + b * d2) + q * d1;
    v2 = u + p * (c * d1 - c * d2) + q * d2;
  endtask

  // Advance one unloaded section
  task automatic advance_single(inout real v, input real u, input real a, input real dt);
    if (dt <= 0.0) return;
    v = u + (v - u) * $exp(-a * dt);
  endtask

endpackage
