// ============================================================================
// narvik_model.sv    Timed real-number model of the narvik chain
// ============================================================================

// For the applied state and a frequency the model solves the chain's nodal
// equations Y V = I. Eight nodes carry the two inputs, the lattice's A and B
// ports and the two outputs. The 50-ohm sources and the pads stamp the inputs,
// the LNA's four-port admittance joins the inputs to the A ports, each
// lattice arm joins an A port to a B port, each port has its own capacitance,
// the buffer's four-port admittance joins the B ports to the outputs, and the
// loads and pads stamp the outputs. For a differential EMF of 1 V,
//
//     Sdd21 = 2 (V(OUTP) - V(OUTN)) sqrt(R_source / R_load)
//     Sdd11 = 2 (V(INP) - V(INN)) - 1
//
// An arm is switch, island, coil, island, switch in cascade, each switch and
// island an admittance G + jwC of its own arm, end and state, and the coil the
// ladder of models/coil.sp with its oxide at both ends. The arm's chain matrix
// [A B; C D] gives its admittances y11 = D/B, y12 = y21 = -1/B, y22 = A/B.
// State 0 puts the series arms (s1, s2) on and the cross arms (x1, x2) off,
// and state 1 swaps them. Kind ideal replaces each arm by one inductance when
// on and one capacitance when off, with no islands or ports, for the
// known-answer test.
//
// After an edge of STATE the chain moves to the new state one latency later.
// STANDBY high puts the chain to sleep at once: the LNA and the buffer then
// stamp their standby admittances, from block runs with STANDBY high, while
// the lattice keeps following STATE, since its drivers stay powered. The
// chain wakes one wake-up time after STANDBY falls.
// The parameters come from the file named by +narvik_params=FILE, which the
// model bench writes from block runs at one corner.

`timescale 1ns / 1ps

module narvik_model (
    input  logic state,
    input  logic standby,
    input  real  frequency_hz,
    output logic applied_state,
    output logic awake,
    output real  gain_db,
    output real  phase_deg
);

    // ------------------------------------------------------------------------
    // Numbering
    // ------------------------------------------------------------------------

    // nodes
    localparam integer INP   = 0;
    localparam integer INN   = 1;
    localparam integer AP    = 2;
    localparam integer AN    = 3;
    localparam integer BP    = 4;
    localparam integer BN    = 5;
    localparam integer OUTP  = 6;
    localparam integer OUTN  = 7;
    localparam integer NODES = 8;

    // arms, their ends and their ports
    // s1 joins AP to BP, s2 AN to BN, x1 AP to BN and x2 AN to BP. End 0 is
    // the A-port end and end 1 the B-port end.
    localparam integer ARMS = 4;
    localparam integer GRID = 64;

    function automatic integer arm_from(input integer arm);
        return (arm == 0 || arm == 2) ? AP : AN;
    endfunction

    function automatic integer arm_to(input integer arm);
        return (arm == 0 || arm == 3) ? BP : BN;
    endfunction

    function automatic integer arm_series(input integer arm);
        return (arm < 2) ? 1 : 0;
    endfunction

    localparam real PI = 3.14159265358979;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    string  kind;
    real    latency_ns;
    real    wake_ns;
    real    source_ohm;
    real    load_ohm;
    real    pad_farad;
    integer lna_present;
    integer buffer_present;

    // ideal arms
    real    ideal_henry;
    real    ideal_farad;

    // switched arms
    real    coil_henry   [0:ARMS-1];
    real    switch_g     [0:ARMS-1][0:1][0:1];
    real    switch_c     [0:ARMS-1][0:1][0:1];
    real    island_g     [0:ARMS-1][0:1][0:1];
    real    island_c     [0:ARMS-1][0:1][0:1];
    real    port_g       [0:3][0:1];
    real    port_c       [0:3][0:1];

    // two-port tables on the frequency grid
    integer grid_count;
    real    grid_hz      [0:GRID-1];
    real    lna_re       [0:GRID-1][0:3][0:3];
    real    lna_im       [0:GRID-1][0:3][0:3];
    real    buffer_re    [0:GRID-1][0:3][0:3];
    real    buffer_im    [0:GRID-1][0:3][0:3];
    real    lna_standby_re    [0:GRID-1][0:3][0:3];
    real    lna_standby_im    [0:GRID-1][0:3][0:3];
    real    buffer_standby_re [0:GRID-1][0:3][0:3];
    real    buffer_standby_im [0:GRID-1][0:3][0:3];

    // what the file has given
    integer given_coil   [0:ARMS-1];
    integer given_count;
    integer given_table  [0:3];
    event   parameters_read;

    // ------------------------------------------------------------------------
    // Results of the last evaluation
    // ------------------------------------------------------------------------

    real    sdd21_re;
    real    sdd21_im;
    real    sdd11_re;
    real    sdd11_im;
    real    return_loss_db;

    // ------------------------------------------------------------------------
    // Complex arithmetic on (re, im) pairs
    // ------------------------------------------------------------------------

    task automatic complex_multiply(input real a_re, input real a_im,
                                    input real b_re, input real b_im,
                                    output real re, output real im);
        re = a_re * b_re - a_im * b_im;
        im = a_re * b_im + a_im * b_re;
    endtask

    task automatic complex_divide(input real a_re, input real a_im,
                                  input real b_re, input real b_im,
                                  output real re, output real im);
        real denominator;
        denominator = b_re * b_re + b_im * b_im;
        if (denominator == 0.0) begin
            $fatal(1, "narvik_model: division by a complex zero");
        end
        re = (a_re * b_re + a_im * b_im) / denominator;
        im = (a_im * b_re - a_re * b_im) / denominator;
    endtask

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    function automatic integer arm_index(input string name);
        if (name == "s1") return 0;
        if (name == "s2") return 1;
        if (name == "x1") return 2;
        if (name == "x2") return 3;
        $fatal(1, "narvik_model: unknown arm %s", name);
        return -1;
    endfunction

    function automatic integer port_index(input string name);
        if (name == "ap") return 0;
        if (name == "an") return 1;
        if (name == "bp") return 2;
        if (name == "bn") return 3;
        $fatal(1, "narvik_model: unknown port %s", name);
        return -1;
    endfunction

    // Every key must be known and every line complete; a file that the model
    // cannot read in full stops the simulation.
    task automatic read_parameters(input string path);
        integer channel;
        integer count;
        integer needed;
        integer line;
        integer index;
        integer row;
        integer column;
        integer side;
        integer phase;
        string  key;
        string  name;
        string  rest;
        real    first;
        real    second;

        channel = $fopen(path, "r");
        if (channel == 0) begin
            $fatal(1, "narvik_model: cannot open parameter file %s", path);
        end
        kind           = "";
        latency_ns     = -1.0;
        wake_ns        = -1.0;
        source_ohm     = -1.0;
        load_ohm       = -1.0;
        pad_farad      = -1.0;
        lna_present    = -1;
        buffer_present = -1;
        grid_count     = 0;
        given_count    = 0;
        for (index = 0; index < 4; index++) begin
            given_table[index] = 0;
        end
        for (index = 0; index < ARMS; index++) begin
            given_coil[index] = 0;
        end

        line = 0;
        while (!$feof(channel)) begin
            count = $fscanf(channel, "%s", key);
            if (count != 1) begin
                break;
            end
            line++;
            if (key.substr(0, 0) == "#") begin
                count = $fgets(rest, channel);
                continue;
            end
            if (key == "kind") begin
                count = $fscanf(channel, "%s", kind);
                needed = 1;
            end else if (key == "latency_ns") begin
                count = $fscanf(channel, "%g", latency_ns);
                needed = 1;
            end else if (key == "wake_ns") begin
                count = $fscanf(channel, "%g", wake_ns);
                needed = 1;
            end else if (key == "source_ohm") begin
                count = $fscanf(channel, "%g", source_ohm);
                needed = 1;
            end else if (key == "load_ohm") begin
                count = $fscanf(channel, "%g", load_ohm);
                needed = 1;
            end else if (key == "pad_farad") begin
                count = $fscanf(channel, "%g", pad_farad);
                needed = 1;
            end else if (key == "lna") begin
                count = $fscanf(channel, "%d", lna_present);
                needed = 1;
            end else if (key == "buffer") begin
                count = $fscanf(channel, "%d", buffer_present);
                needed = 1;
            end else if (key == "ideal_henry") begin
                count = $fscanf(channel, "%g", ideal_henry);
                needed = 1;
            end else if (key == "ideal_farad") begin
                count = $fscanf(channel, "%g", ideal_farad);
                needed = 1;
            end else if (key == "coil") begin
                count  = $fscanf(channel, "%s %g", name, first);
                needed = 2;
                index  = arm_index(name);
                coil_henry[index] = first;
                given_coil[index] = 1;
            end else if (key == "switch") begin
                count  = $fscanf(channel, "%s %d %d %g %g", name, side, phase, first, second);
                needed = 5;
                index  = arm_index(name);
                switch_g[index][side][phase] = first;
                switch_c[index][side][phase] = second;
                given_count++;
            end else if (key == "island") begin
                count  = $fscanf(channel, "%s %d %d %g %g", name, side, phase, first, second);
                needed = 5;
                index  = arm_index(name);
                island_g[index][side][phase] = first;
                island_c[index][side][phase] = second;
                given_count++;
            end else if (key == "port") begin
                count  = $fscanf(channel, "%s %d %g %g", name, phase, first, second);
                needed = 4;
                index  = port_index(name);
                port_g[index][phase] = first;
                port_c[index][phase] = second;
                given_count++;
            end else if (key == "frequency") begin
                count  = $fscanf(channel, "%d %g", index, first);
                needed = 2;
                grid_hz[index] = first;
                if (index + 1 > grid_count) begin
                    grid_count = index + 1;
                end
            end else if (key == "lna_y") begin
                count  = $fscanf(channel, "%d %d %d %g %g", index, row, column, first, second);
                needed = 5;
                lna_re[index][row][column] = first;
                lna_im[index][row][column] = second;
                given_table[0]++;
            end else if (key == "buffer_y") begin
                count  = $fscanf(channel, "%d %d %d %g %g", index, row, column, first, second);
                needed = 5;
                buffer_re[index][row][column] = first;
                buffer_im[index][row][column] = second;
                given_table[1]++;
            end else if (key == "lna_standby_y") begin
                count  = $fscanf(channel, "%d %d %d %g %g", index, row, column, first, second);
                needed = 5;
                lna_standby_re[index][row][column] = first;
                lna_standby_im[index][row][column] = second;
                given_table[2]++;
            end else if (key == "buffer_standby_y") begin
                count  = $fscanf(channel, "%d %d %d %g %g", index, row, column, first, second);
                needed = 5;
                buffer_standby_re[index][row][column] = first;
                buffer_standby_im[index][row][column] = second;
                given_table[3]++;
            end else begin
                $fatal(1, "narvik_model: unknown key %s in %s", key, path);
            end
            if (count != needed) begin
                $fatal(1, "narvik_model: incomplete line %0d (%s) in %s", line, key, path);
            end
        end
        $fclose(channel);

        // completeness
        if (latency_ns < 0.0 || wake_ns < 0.0 || source_ohm <= 0.0 || load_ohm <= 0.0 || pad_farad < 0.0
                || lna_present < 0 || buffer_present < 0) begin
            $fatal(1, "narvik_model: %s lacks a latency, wake-up, termination, pad or block line", path);
        end
        if (kind == "ideal") begin
            if (ideal_henry <= 0.0 || ideal_farad <= 0.0) begin
                $fatal(1, "narvik_model: %s lacks the ideal arm values", path);
            end
        end else if (kind == "switched") begin
            for (index = 0; index < ARMS; index++) begin
                if (!given_coil[index]) begin
                    $fatal(1, "narvik_model: %s lacks a coil", path);
                end
            end
            if (given_count != 2 * 2 * ARMS * 2 + 4 * 2) begin
                $fatal(1, "narvik_model: %s has %0d switch, island and port lines, not %0d",
                       path, given_count, 2 * 2 * ARMS * 2 + 4 * 2);
            end
        end else begin
            $fatal(1, "narvik_model: %s names no kind ideal or switched", path);
        end
        if ((lna_present || buffer_present) && grid_count < 2) begin
            $fatal(1, "narvik_model: %s has blocks but no frequency grid", path);
        end

        // a present block needs its active and standby tables in full
        for (index = 0; index < 4; index++) begin
            if (((index % 2 == 0) ? lna_present : buffer_present)
                    && given_table[index] != grid_count * 16) begin
                $fatal(1, "narvik_model: %s has %0d lines of block table %0d, not %0d",
                       path, given_table[index], index, grid_count * 16);
            end
        end
    endtask

    initial begin
        string path;
        if (!$value$plusargs("narvik_params=%s", path)) begin
            $fatal(1, "narvik_model: no +narvik_params=FILE");
        end
        read_parameters(path);
        -> parameters_read;
    end

    // ------------------------------------------------------------------------
    // Coil of models/coil.sp
    // ------------------------------------------------------------------------

    // The ladder's constants are those of models/coil.sp: Q of 12 at 5 GHz,
    // a fixed resistance, then a resistance shunted by a small inductance,
    // and the fixed inductance trimmed so the coil is exactly l at 5 GHz.
    // models/coil.sp writes pi as 3.14159265, and so does this.
    task automatic coil_winding(input real henry, input real omega,
                                output real re, output real im);
        real omega_q;
        real r_q;
        real r_fixed;
        real r_skin;
        real l_skin;
        real l_fixed;
        real skin_re;
        real skin_im;

        omega_q = 2.0 * 3.14159265 * 5.0e9;
        r_q     = omega_q * henry / 12.0;
        r_fixed = 0.51104 * r_q;
        r_skin  = 1.15493 * r_q;
        l_skin  = 0.85689 * r_skin / omega_q;
        l_fixed = henry - l_skin / (1.0 + 0.85689 * 0.85689);

        // r_skin parallel with l_skin
        complex_divide(0.0, r_skin * omega * l_skin, r_skin, omega * l_skin, skin_re, skin_im);
        re = r_fixed + skin_re;
        im = omega * l_fixed + skin_im;
    endtask

    // ------------------------------------------------------------------------
    // Chain matrix of one arm
    // ------------------------------------------------------------------------

    real chain_a_re, chain_a_im, chain_b_re, chain_b_im;
    real chain_c_re, chain_c_im, chain_d_re, chain_d_im;

    task automatic chain_start();
        chain_a_re = 1.0;  chain_a_im = 0.0;
        chain_b_re = 0.0;  chain_b_im = 0.0;
        chain_c_re = 0.0;  chain_c_im = 0.0;
        chain_d_re = 1.0;  chain_d_im = 0.0;
    endtask

    // times [1 Z; 0 1]
    task automatic chain_series(input real z_re, input real z_im);
        real product_re;
        real product_im;
        complex_multiply(chain_a_re, chain_a_im, z_re, z_im, product_re, product_im);
        chain_b_re = chain_b_re + product_re;
        chain_b_im = chain_b_im + product_im;
        complex_multiply(chain_c_re, chain_c_im, z_re, z_im, product_re, product_im);
        chain_d_re = chain_d_re + product_re;
        chain_d_im = chain_d_im + product_im;
    endtask

    // times [1 0; Y 1]
    task automatic chain_shunt(input real y_re, input real y_im);
        real product_re;
        real product_im;
        complex_multiply(chain_b_re, chain_b_im, y_re, y_im, product_re, product_im);
        chain_a_re = chain_a_re + product_re;
        chain_a_im = chain_a_im + product_im;
        complex_multiply(chain_d_re, chain_d_im, y_re, y_im, product_re, product_im);
        chain_c_re = chain_c_re + product_re;
        chain_c_im = chain_c_im + product_im;
    endtask

    // series admittance G + jwC, as an impedance
    task automatic chain_series_admittance(input real g, input real c, input real omega);
        real z_re;
        real z_im;
        complex_divide(1.0, 0.0, g, omega * c, z_re, z_im);
        chain_series(z_re, z_im);
    endtask

    // One arm in one state
    task automatic arm_chain(input integer arm, input integer on, input real omega);
        integer phase;
        real    winding_re;
        real    winding_im;
        real    oxide;

        chain_start();
        if (kind == "ideal") begin
            if (on) begin
                chain_series(0.0, omega * ideal_henry);
            end else begin
                chain_series(0.0, -1.0 / (omega * ideal_farad));
            end
            return;
        end

        // switch positions of this arm in this state
        phase = on ? (arm_series(arm) ? 0 : 1) : (arm_series(arm) ? 1 : 0);

        // switch, island, coil, island, switch
        coil_winding(coil_henry[arm], omega, winding_re, winding_im);
        oxide = coil_henry[arm] * 5.0e-6;
        chain_series_admittance(switch_g[arm][0][phase], switch_c[arm][0][phase], omega);
        chain_shunt(island_g[arm][0][phase], omega * island_c[arm][0][phase]);
        chain_shunt(0.0, omega * oxide);
        chain_series(winding_re, winding_im);
        chain_shunt(0.0, omega * oxide);
        chain_shunt(island_g[arm][1][phase], omega * island_c[arm][1][phase]);
        chain_series_admittance(switch_g[arm][1][phase], switch_c[arm][1][phase], omega);
    endtask

    // ------------------------------------------------------------------------
    // Nodal equations
    // ------------------------------------------------------------------------

    real y_re [0:NODES-1][0:NODES-1];
    real y_im [0:NODES-1][0:NODES-1];
    real i_re [0:NODES-1];
    real i_im [0:NODES-1];
    real v_re [0:NODES-1];
    real v_im [0:NODES-1];

    task automatic stamp_shunt(input integer node, input real g, input real b);
        y_re[node][node] = y_re[node][node] + g;
        y_im[node][node] = y_im[node][node] + b;
    endtask

    // a reciprocal two-port from its chain matrix, between two nodes
    task automatic stamp_chain(input integer first, input integer second);
        real y11_re, y11_im, y12_re, y12_im, y22_re, y22_im;
        complex_divide(chain_d_re, chain_d_im, chain_b_re, chain_b_im, y11_re, y11_im);
        complex_divide(-1.0, 0.0, chain_b_re, chain_b_im, y12_re, y12_im);
        complex_divide(chain_a_re, chain_a_im, chain_b_re, chain_b_im, y22_re, y22_im);
        y_re[first][first]   = y_re[first][first]   + y11_re;
        y_im[first][first]   = y_im[first][first]   + y11_im;
        y_re[first][second]  = y_re[first][second]  + y12_re;
        y_im[first][second]  = y_im[first][second]  + y12_im;
        y_re[second][first]  = y_re[second][first]  + y12_re;
        y_im[second][first]  = y_im[second][first]  + y12_im;
        y_re[second][second] = y_re[second][second] + y22_re;
        y_im[second][second] = y_im[second][second] + y22_im;
    endtask

    // A four-port table, linear in frequency between grid points
    // Table 0 is the LNA on INP INN AP AN, table 1 the buffer on BP BN OUTP
    // OUTN, each four nodes in a row.
    task automatic stamp_table(input integer which, input real frequency);
        integer k;
        integer row;
        integer column;
        integer first;
        real    weight;
        real    low_re, low_im, high_re, high_im;

        // tables 0 and 2 are the LNA's, active and standby, 1 and 3 the buffer's
        first = (which % 2 == 0) ? INP : BP;
        if (frequency < grid_hz[0] * (1.0 - 1e-9) || frequency > grid_hz[grid_count - 1] * (1.0 + 1e-9)) begin
            $fatal(1, "narvik_model: %g Hz lies outside the block tables", frequency);
        end
        k = 0;
        while (k < grid_count - 2 && frequency > grid_hz[k + 1]) begin
            k++;
        end
        weight = (frequency - grid_hz[k]) / (grid_hz[k + 1] - grid_hz[k]);
        for (row = 0; row < 4; row++) begin
            for (column = 0; column < 4; column++) begin
                case (which)
                    0: begin
                        low_re  = lna_re[k][row][column];      low_im  = lna_im[k][row][column];
                        high_re = lna_re[k + 1][row][column];  high_im = lna_im[k + 1][row][column];
                    end
                    1: begin
                        low_re  = buffer_re[k][row][column];      low_im  = buffer_im[k][row][column];
                        high_re = buffer_re[k + 1][row][column];  high_im = buffer_im[k + 1][row][column];
                    end
                    2: begin
                        low_re  = lna_standby_re[k][row][column];      low_im  = lna_standby_im[k][row][column];
                        high_re = lna_standby_re[k + 1][row][column];  high_im = lna_standby_im[k + 1][row][column];
                    end
                    default: begin
                        low_re  = buffer_standby_re[k][row][column];      low_im  = buffer_standby_im[k][row][column];
                        high_re = buffer_standby_re[k + 1][row][column];  high_im = buffer_standby_im[k + 1][row][column];
                    end
                endcase
                y_re[first + row][first + column] = y_re[first + row][first + column] + low_re + weight * (high_re - low_re);
                y_im[first + row][first + column] = y_im[first + row][first + column] + low_im + weight * (high_im - low_im);
            end
        end
    endtask

    // Gaussian elimination with partial pivoting
    task automatic solve_nodes();
        integer pivot;
        integer row;
        integer column;
        integer best;
        real    size;
        real    largest;
        real    factor_re, factor_im;
        real    product_re, product_im;
        real    swap;

        for (pivot = 0; pivot < NODES; pivot++) begin
            best = pivot;
            largest = 0.0;
            for (row = pivot; row < NODES; row++) begin
                size = y_re[row][pivot] * y_re[row][pivot] + y_im[row][pivot] * y_im[row][pivot];
                if (size > largest) begin
                    largest = size;
                    best = row;
                end
            end
            if (largest == 0.0) begin
                $fatal(1, "narvik_model: the nodal matrix is singular");
            end
            if (best != pivot) begin
                for (column = 0; column < NODES; column++) begin
                    swap = y_re[pivot][column]; y_re[pivot][column] = y_re[best][column]; y_re[best][column] = swap;
                    swap = y_im[pivot][column]; y_im[pivot][column] = y_im[best][column]; y_im[best][column] = swap;
                end
                swap = i_re[pivot]; i_re[pivot] = i_re[best]; i_re[best] = swap;
                swap = i_im[pivot]; i_im[pivot] = i_im[best]; i_im[best] = swap;
            end
            for (row = pivot + 1; row < NODES; row++) begin
                complex_divide(y_re[row][pivot], y_im[row][pivot], y_re[pivot][pivot], y_im[pivot][pivot],
                               factor_re, factor_im);
                for (column = pivot; column < NODES; column++) begin
                    complex_multiply(factor_re, factor_im, y_re[pivot][column], y_im[pivot][column],
                                     product_re, product_im);
                    y_re[row][column] = y_re[row][column] - product_re;
                    y_im[row][column] = y_im[row][column] - product_im;
                end
                complex_multiply(factor_re, factor_im, i_re[pivot], i_im[pivot], product_re, product_im);
                i_re[row] = i_re[row] - product_re;
                i_im[row] = i_im[row] - product_im;
            end
        end

        // back substitution
        for (row = NODES - 1; row >= 0; row--) begin
            factor_re = i_re[row];
            factor_im = i_im[row];
            for (column = row + 1; column < NODES; column++) begin
                complex_multiply(y_re[row][column], y_im[row][column], v_re[column], v_im[column],
                                 product_re, product_im);
                factor_re = factor_re - product_re;
                factor_im = factor_im - product_im;
            end
            // An array element is no task output in Icarus, so the quotient
            // goes through the product pair.
            complex_divide(factor_re, factor_im, y_re[row][row], y_im[row][row], product_re, product_im);
            v_re[row] = product_re;
            v_im[row] = product_im;
        end
    endtask

    // ------------------------------------------------------------------------
    // Chain in one state at one frequency
    // ------------------------------------------------------------------------

    task automatic evaluate(input integer chain_state, input integer chain_awake, input real frequency);
        real    omega;
        integer row;
        integer column;
        integer arm;
        integer port;
        integer input_p, input_n, output_p, output_n;
        integer on;
        real    scale;

        omega = 2.0 * PI * frequency;
        for (row = 0; row < NODES; row++) begin
            for (column = 0; column < NODES; column++) begin
                y_re[row][column] = 0.0;
                y_im[row][column] = 0.0;
            end
            i_re[row] = 0.0;
            i_im[row] = 0.0;
        end

        // Without an LNA the sources drive the A ports, and without a buffer
        // the loads sit on the B ports. A node left unused is tied to ground
        // through 1 S, which keeps it at zero.
        input_p  = lna_present    ? INP  : AP;
        input_n  = lna_present    ? INN  : AN;
        output_p = buffer_present ? OUTP : BP;
        output_n = buffer_present ? OUTN : BN;
        if (!lna_present) begin
            stamp_shunt(INP, 1.0, 0.0);
            stamp_shunt(INN, 1.0, 0.0);
        end
        if (!buffer_present) begin
            stamp_shunt(OUTP, 1.0, 0.0);
            stamp_shunt(OUTN, 1.0, 0.0);
        end

        // sources, antiphase halves of a 1 V differential EMF
        stamp_shunt(input_p, 1.0 / source_ohm, omega * pad_farad);
        stamp_shunt(input_n, 1.0 / source_ohm, omega * pad_farad);
        i_re[input_p] =  0.5 / source_ohm;
        i_re[input_n] = -0.5 / source_ohm;

        // LNA
        if (lna_present) begin
            stamp_table(chain_awake ? 0 : 2, frequency);
        end

        // lattice arms
        for (arm = 0; arm < ARMS; arm++) begin
            on = arm_series(arm) ? (chain_state == 0) : (chain_state == 1);
            arm_chain(arm, on, omega);
            stamp_chain(arm_from(arm), arm_to(arm));
        end

        // lattice ports
        if (kind == "switched") begin
            for (port = 0; port < 4; port++) begin
                stamp_shunt(AP + port, port_g[port][chain_state], omega * port_c[port][chain_state]);
            end
        end

        // buffer
        if (buffer_present) begin
            stamp_table(chain_awake ? 1 : 3, frequency);
        end

        // loads
        stamp_shunt(output_p, 1.0 / load_ohm, omega * pad_farad);
        stamp_shunt(output_n, 1.0 / load_ohm, omega * pad_farad);

        solve_nodes();

        scale    = 2.0 * $sqrt(source_ohm / load_ohm);
        sdd21_re = scale * (v_re[output_p] - v_re[output_n]);
        sdd21_im = scale * (v_im[output_p] - v_im[output_n]);
        sdd11_re = 2.0 * (v_re[input_p] - v_re[input_n]) - 1.0;
        sdd11_im = 2.0 * (v_im[input_p] - v_im[input_n]);
    endtask

    // ------------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------------

    // The chain follows STATE one latency later, edge for edge.
    always @(state) begin
        applied_state <= #(latency_ns) state;
    end

    // Asleep at once on any edge of STANDBY, awake one wake-up time after a
    // fall. A wake event checks that STANDBY has stayed low since the last
    // fall, so a short pulse during the wake-up restarts it.
    real  fall_ns = 0.0;
    logic wake_event = 1'b0;

    always @(standby) begin
        awake = 1'b0;
        if (standby === 1'b0) begin
            fall_ns = $realtime;
            wake_event <= #(wake_ns) ~wake_event;
        end
    end

    always @(wake_event) begin
        if (standby === 1'b0 && $realtime - fall_ns >= wake_ns * (1.0 - 1e-9)) begin
            awake = 1'b1;
        end
    end

    // outputs
    // While the applied state or the wake is unknown the outputs are not a
    // number.
    always @(applied_state or awake or frequency_hz or parameters_read) begin
        if ((applied_state === 1'b0 || applied_state === 1'b1) && (awake === 1'b0 || awake === 1'b1)) begin
            evaluate(applied_state, awake, frequency_hz);
            gain_db        = 10.0 * $log10(sdd21_re * sdd21_re + sdd21_im * sdd21_im);
            phase_deg      = $atan2(sdd21_im, sdd21_re) * 180.0 / PI;
            return_loss_db = 10.0 * $log10(sdd11_re * sdd11_re + sdd11_im * sdd11_im);
        end else begin
            gain_db        = $bitstoreal(64'h7ff8000000000000);
            phase_deg      = $bitstoreal(64'h7ff8000000000000);
            return_loss_db = $bitstoreal(64'h7ff8000000000000);
        end
    end

endmodule
