// Time-step bound of the calibration bench: short at each reference source edge, coarse between.
`include "disciplines.vams"

module cal_step(a, b);
    inout a, b;
    electrical a, b;

    parameter real first_edge = 0.5e-9;     // first edge of the reference source
    parameter real spacing = 2e-9;          // source edges, rising and falling alike
    parameter real span = 0.25e-9;          // fine steps after each edge
    parameter real lead = 20e-12;           // and before it
    parameter real settle = 0.3e-9;         // fine steps from the start
    parameter real fine = 4e-12;            // at the edges while V(a, b) is above threshold
    parameter real idle = 4e-12;            // at the edges while it is below
    parameter real threshold = 0.35;
    parameter real coarse = 100e-12;

    real phase;
    integer near_edge;

    analog begin
        phase = $abstime - first_edge - spacing * floor(($abstime - first_edge) / spacing);

        // Fine steps before an edge make the steps that follow its breakpoint as short as with a
        // fixed fine step, so the clocks reach the logic at the same points of the time grid.
        near_edge = phase < span || phase > spacing - lead;
        if ($abstime < settle || (near_edge && V(a, b) > threshold))
            $bound_step(fine);
        else if (near_edge)
            $bound_step(idle);
        else
            $bound_step(coarse);

        I(a, b) <+ 1e-12 * V(a, b);
    end
endmodule
