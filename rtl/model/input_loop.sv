`timescale 1ns / 1ps

// source, tap and series loop to the gate, as amplitudes of a tone at one frequency
module input_loop (
    input  logic [2:0] code,
    input  real        frequency,
    input  real        emf,
    output real        pad,
    output real        gate
);

    localparam real PI = 3.14159265358979;

    real source_ohms;
    real k [0:7];
    real l [0:7];
    real r [0:7];
    real cg [0:7];
    real cp [0:7];
    real gp [0:7];

    initial begin
        source_ohms = model_parameters::value("source_ohms");
        for (int index = 0; index < 8; index++) begin
            k[index]  = model_parameters::value($sformatf("loop_k_%0d", index));
            l[index]  = model_parameters::value($sformatf("loop_l_%0d", index));
            r[index]  = model_parameters::value($sformatf("loop_r_%0d", index));
            cg[index] = model_parameters::value($sformatf("loop_cg_%0d", index));
            cp[index] = model_parameters::value($sformatf("loop_cp_%0d", index));
            gp[index] = model_parameters::value($sformatf("loop_gp_%0d", index));
        end
    end

    // series loop: 1 - w^2 l cg + j w r cg, the gate-side voltage over the pad voltage being k over it
    // pad admittance: gp + j w cp + j w cg / loop
    // pad = emf / (1 + source_ohms admittance), gate = pad k / loop
    always @* begin
        real omega, loop_re, loop_im, loop_mag2, branch_re, branch_im;
        real divider_re, divider_im, divider_mag;
        omega     = 2.0 * PI * frequency;
        loop_re   = 1.0 - omega * omega * l[code] * cg[code];
        loop_im   = omega * r[code] * cg[code];
        loop_mag2 = loop_re * loop_re + loop_im * loop_im;
        branch_re = omega * cg[code] * loop_im / loop_mag2;
        branch_im = omega * cg[code] * loop_re / loop_mag2;
        divider_re  = 1.0 + source_ohms * (gp[code] + branch_re);
        divider_im  = source_ohms * (omega * cp[code] + branch_im);
        divider_mag = $sqrt(divider_re * divider_re + divider_im * divider_im);
        pad  = emf / divider_mag;
        gate = pad * k[code] / $sqrt(loop_mag2);
    end

endmodule
