`timescale 1ps / 1fs

package model_random;

    // xorshift64*, so every model draws its own repeatable sequence from one seed
    function automatic real uniform(inout longint unsigned state);
        state ^= state >> 12;
        state ^= state << 25;
        state ^= state >> 27;
        return real'((state * 64'h2545_f491_4f6c_dd1d) >> 11) / 9007199254740992.0;
    endfunction

    function automatic real gaussian(inout longint unsigned state);
        real first = uniform(state);
        real second = uniform(state);
        if (first < 1e-300) first = 1e-300;
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    function automatic longint unsigned seeded(longint unsigned seed, longint unsigned stream);
        longint unsigned state = (seed + 1) * 64'h9e37_79b9_7f4a_7c15 ^ (stream + 1) * 64'hbf58_476d_1ce4_e5b9;
        if (state == 0) state = 1;
        void'(uniform(state));
        return state;
    endfunction

endpackage
