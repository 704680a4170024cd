// actuator.va - bench model of the electrostatic MEMS switch driven by mintrip.
//
// A parallel plate on a linear spring, continuous time only (no cross, timer,
// transition, idtmod or absdelay, which OpenVAF compiles but gets wrong).
//
//   gap:        g0 = 3 um of air over td = 0.3 um of dielectric (er = 3.9),
//               electrical gap  g_eff = g0 + td/er
//   capacitance C(x) = eps0 A / (g_eff - x)           x = travel towards bot
//   current     I(top->bot) = ddt(C(x) V)             V = V(top, bot)
//   force       Fe = 0.5 V^2 dC/dx = 0.5 V^2 eps0 A / (g_eff - x)^2   (attractive)
//   mechanics   m dv/dt = Fe - k x - b v - Fstop(x, v),    dx/dt = v
//   stiffness   k = 27 eps0 A Vpi^2 / (8 g_eff^3)          pull-in at Vpi (x = g_eff/3)
//   mass        m = k / (2 pi f0)^2                        resonance f0
//   damping     b = sqrt(k m) / Q
//   stop        at x = xstop, a smooth stiff spring ks*w*softplus((x-xstop)/w)
//               plus a damper bs*v*sigmoid((x-xstop)/w), bs critical for ks and m;
//               no discontinuity anywhere, so Newton and the time step stay smooth.
//
// variant = 0 working, 1 stuck-up (x held at 0), 2 stuck-down (x held at xstop).
// Up: C(0) = 16.11 fF. Down: C(xstop) = 116.14 fF.
//
// The mechanical state lives on two internal nodes, scaled to sane magnitudes:
//   V(xn) = x in um,  V(vn) = v in m/s (= um/us).
// Their equations are written as flows in uA so that the solver's tolerances fit:
//   node xn:  1 uA per m/s of (dx/dt - v)
//   node vn:  1 uA per (k x 1 um) of force imbalance

`include "constants.vams"
`include "disciplines.vams"

module actuator(top, bot);
    inout top, bot;
    electrical top, bot;
    electrical xn, vn;                 // internal: displacement (um), velocity (m/s)

    // geometry, from the specification
    parameter real area  = 5600e-12 from (0:inf);   // plate area, m2
    parameter real gap   = 3.0e-6   from (0:inf);   // air gap, m
    parameter real tdiel = 0.3e-6   from [0:inf);   // dielectric on the bottom plate, m
    parameter real er    = 3.9      from (0:inf);   // its relative permittivity
    // mechanics
    parameter real vpi   = 5.0      from (0:inf);   // pull-in voltage that sets k, V
    parameter real f0    = 5.0e3    from (0:inf);   // mechanical resonance, Hz
    parameter real qf    = 1.0      from (0:inf);   // quality factor
    // stop (contact on the dielectric)
    parameter real xstop = 2.65e-6  from (0:inf);   // travel at contact, m
    parameter real ks    = 1.0e4    from (0:inf);   // stop stiffness, N/m (1.4 nm at 10 V)
    parameter real wstop = 1.0e-9   from (0:inf);   // softness of the stop's onset, m
    // fault model
    parameter integer variant = 0 from [0:2];       // 0 working, 1 stuck-up, 2 stuck-down

    real geff, k, m, b, bs, c0;
    real x, v, gx, cx, fe, fstop, u, sp, sg, vt, xhold;

    analog begin
        // constants of the plate and its spring
        geff = gap + tdiel / er;
        c0   = `P_EPS0 * area;                               // eps0 A, F m
        k    = 27.0 * c0 * vpi * vpi / (8.0 * pow(geff, 3));  // N/m
        m    = k / pow(2.0 * `M_PI * f0, 2);                  // kg
        b    = sqrt(k * m) / qf;                              // N s/m
        bs   = 2.0 * sqrt(ks * m);                            // critical damping of the stop

        x  = V(xn) * 1.0e-6;                                  // m
        v  = V(vn);                                           // m/s
        vt = V(top, bot);

        // electrical gap, floored smoothly at 0.1 um so that a Newton step past the
        // plate cannot flip the force (never reached: contact leaves 0.43 um)
        u = (geff - x - 0.1e-6) / 0.01e-6;
        if (u > 40.0)
            gx = geff - x;
        else
            gx = 0.1e-6 + 0.01e-6 * ln(1.0 + exp(u));

        cx = c0 / gx;                                         // C(x)
        fe = 0.5 * vt * vt * c0 / (gx * gx);                  // 0.5 V^2 dC/dx

        // smooth stop: softplus spring and a sigmoid-gated damper
        u = (x - xstop) / wstop;
        if (u > 40.0) begin
            sp = u;  sg = 1.0;
        end else if (u < -40.0) begin
            sp = exp(u);  sg = exp(u);
        end else begin
            sp = ln(1.0 + exp(u));  sg = 1.0 / (1.0 + exp(-u));
        end
        fstop = ks * wstop * sp + bs * v * sg;

        // electrical branch: the plate's charge C(x) V
        I(top, bot) <+ ddt(cx * vt);

        // mechanical branches
        if (variant == 0) begin
            I(xn) <+ 1.0e-6 * (ddt(V(xn)) * 1.0e-6 - v);                     // dx/dt = v
            I(vn) <+ 1.0e-6 * (m * ddt(v) + b * v + k * x + fstop - fe)
                     / (k * 1.0e-6);                                          // Newton's law
        end else begin
            xhold = (variant == 1) ? 0.0 : xstop * 1.0e6;                     // um
            I(xn) <+ 1.0e-6 * (V(xn) - xhold);                                // x held
            I(vn) <+ 1.0e-6 * v;                                              // at rest
        end
    end
endmodule
