#include <gtest/gtest.h>

#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <string>

#include "spice/cache.hpp"
#include "spice/deck.hpp"

using namespace bnc;

namespace {

std::filesystem::path cases()
{
    const char* root = std::getenv("BLOCKNETCAP_ROOT");
    return std::filesystem::path(root != nullptr ? root : ".") / "tests" / "cases";
}

// a copy of the test kit in a folder of its own, so that a test can change one file of it
std::filesystem::path copied_kit(const std::string& name)
{
    const auto copy = std::filesystem::temp_directory_path() / ("blocknetcap_cache_" + name);
    std::filesystem::remove_all(copy);
    std::filesystem::create_directories(copy);
    std::filesystem::copy(cases() / "cache_pdk", copy / "cache_pdk", std::filesystem::copy_options::recursive);
    return copy;
}

spice::KeyParts parts_in(const std::filesystem::path& root)
{
    const auto kit = root / "cache_pdk";
    spice::KeyParts parts;
    parts.deck = "title\n.lib corner.lib mos_tt\n.temp 25\nvdd vdd 0 1.2\n.end\n";
    parts.point = "sg13g2_dfrbp_1 CLK Q fall slew 0.0966 load 0.0234 step 1e-12";
    parts.thresholds = "50 50 20 80 1";
    parts.measurement_source = "measurement source hash";
    parts.netlist = kit / "cell.spice";
    parts.models = kit / "models" / "corner.lib";
    parts.spiceinit = kit / "spiceinit";
    parts.pdk_root = root.string();
    parts.pdk = "cache_pdk";
    parts.ngspice_version = "ngspice-45";
    parts.ngspice_library = kit / "ngspice_library_stand_in.txt";
    return parts;
}

void append(const std::filesystem::path& file, const std::string& text)
{
    std::ofstream out(file, std::ios::app);
    out << text;
}

template <typename Call>
std::string error_of(Call call)
{
    try {
        call();
    } catch (const spice::Error& error) {
        return error.what();
    }
    ADD_FAILURE() << "no spice::Error was thrown";
    return {};
}

}

TEST(Sha256, KnownMessages)
{
    // the values that sha256sum of GNU coreutils prints for the same bytes
    EXPECT_EQ(spice::sha256_hex(""), "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
    EXPECT_EQ(spice::sha256_hex("abc"), "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
    EXPECT_EQ(spice::sha256_hex("abcdbcdecdefdefgefghfghighijhijkijkljklmklmnlmnomnopnopq"),
              "248d6a61d20638b8e5c026930c3e6039a33ce45964ff2167f6ecedd419db06c1");
    EXPECT_EQ(spice::sha256_hex(std::string(1000, 'a')),
              "41edece42d63e8d9bf515a9ba6932e1c20cbc9f5a5d134645adb5db1b9737ea3");
}

TEST(ReferenceCache, OsdiLibrariesOfTheSpiceinit)
{
    const auto libraries = spice::osdi_libraries(cases() / "cache_pdk" / "spiceinit", cases().string(), "cache_pdk");
    ASSERT_EQ(libraries.size(), 2u);
    EXPECT_EQ(libraries[0].filename(), "first.osdi");
    EXPECT_EQ(libraries[1].filename(), "second.osdi");
    const auto message = error_of([] {
        spice::osdi_libraries(cases() / "cache_pdk" / "spiceinit_missing_osdi", cases().string(), "cache_pdk");
    });
    EXPECT_NE(message.find("absent.osdi, which does not exist"), std::string::npos) << message;
}

TEST(ReferenceCache, ModelFilesFollowTheIncludes)
{
    const auto files = spice::model_files(cases() / "cache_pdk" / "models" / "corner.lib");
    ASSERT_EQ(files.size(), 3u);
    EXPECT_EQ(files[0].filename(), "corner.lib");
    EXPECT_EQ(files[1].filename(), "device.lib");
    EXPECT_EQ(files[2].filename(), "mismatch.lib");
    const auto message = error_of([] { spice::model_files(cases() / "cache_pdk" / "models" / "broken.lib"); });
    EXPECT_NE(message.find("absent.lib, which does not exist"), std::string::npos) << message;
}

TEST(ReferenceCache, UnchangedPartsGiveTheSameKey)
{
    const auto root = copied_kit("same");
    const auto first = spice::reference_key(parts_in(root));
    const auto second = spice::reference_key(parts_in(root));
    std::filesystem::remove_all(root);
    EXPECT_EQ(first, second);
    EXPECT_EQ(first.size(), 64u);
}

TEST(ReferenceCache, EveryPartChangesTheKey)
{
    const auto root = copied_kit("every");
    const auto base = spice::reference_key(parts_in(root));

    auto changed = [&](auto change) {
        const auto again = copied_kit("every");
        auto parts = parts_in(again);
        change(parts, again / "cache_pdk");
        const auto key = spice::reference_key(parts);
        std::filesystem::remove_all(again);
        return key;
    };
    using Parts = spice::KeyParts;
    using Path = std::filesystem::path;

    EXPECT_NE(base, changed([](Parts& parts, const Path&) { parts.deck.replace(parts.deck.find("mos_tt"), 6, "mos_ss"); }))
        << "corner";
    EXPECT_NE(base, changed([](Parts& parts, const Path&) { parts.deck.replace(parts.deck.find("25"), 2, "125"); }))
        << "temperature";
    EXPECT_NE(base, changed([](Parts& parts, const Path&) { parts.point += " "; })) << "point";
    EXPECT_NE(base, changed([](Parts& parts, const Path&) { parts.thresholds = "50 50 10 90 1"; })) << "threshold";
    EXPECT_NE(base, changed([](Parts& parts, const Path&) { parts.measurement_source = "edited"; })) << "measurement";
    EXPECT_NE(base, changed([](Parts& parts, const Path&) { parts.ngspice_version = "ngspice-46"; })) << "version";
    EXPECT_NE(base, changed([](Parts&, const Path& copy) { append(copy / "cell.spice", "* edited\n"); })) << "netlist";
    EXPECT_NE(base, changed([](Parts&, const Path& copy) { append(copy / "models" / "mismatch.lib", "* edited\n"); }))
        << "included model file";
    EXPECT_NE(base, changed([](Parts&, const Path& copy) { append(copy / "spiceinit", "* edited\n"); }))
        << ".spiceinit";
    EXPECT_NE(base, changed([](Parts&, const Path& copy) { append(copy / "libs" / "osdi" / "second.osdi", "x"); }))
        << "OSDI library";
    EXPECT_NE(base, changed([](Parts&, const Path& copy) { append(copy / "ngspice_library_stand_in.txt", "x"); }))
        << "libngspice";
    std::filesystem::remove_all(root);
}

TEST(ReferenceCache, MissingNetlistFails)
{
    const auto root = copied_kit("missing");
    auto parts = parts_in(root);
    parts.netlist = root / "cache_pdk" / "absent.spice";
    const auto message = error_of([&] { spice::reference_key(parts); });
    std::filesystem::remove_all(root);
    EXPECT_NE(message.find("cannot read"), std::string::npos) << message;
}

TEST(ReferenceCache, StoreThenFindAndAMissIsEmpty)
{
    const auto folder = std::filesystem::temp_directory_path() / "blocknetcap_cache_store";
    std::filesystem::remove_all(folder);
    const spice::ReferenceCache cache(folder);
    const std::string key = spice::sha256_hex("point");
    EXPECT_FALSE(cache.find(key).has_value());
    cache.store(key, "delay 0.2487\nslew 0.1\n");
    ASSERT_TRUE(cache.find(key).has_value());
    EXPECT_EQ(*cache.find(key), "delay 0.2487\nslew 0.1\n");
    EXPECT_NE(error_of([&] { cache.find("../escape"); }).find("is not a key"), std::string::npos);
    std::filesystem::remove_all(folder);
}

TEST(ReferenceCache, DefaultFolderFollowsTheEnvironment)
{
    const char* saved = std::getenv("BLOCKNETCAP_CACHE");
    const std::string kept = saved != nullptr ? saved : "";
    ::setenv("BLOCKNETCAP_CACHE", "/tmp/blocknetcap_chosen_cache", 1);
    EXPECT_EQ(spice::ReferenceCache::default_folder(), "/tmp/blocknetcap_chosen_cache");
    if (saved != nullptr)
        ::setenv("BLOCKNETCAP_CACHE", kept.c_str(), 1);
    else
        ::unsetenv("BLOCKNETCAP_CACHE");
}

TEST(ReferenceCache, MeasurementHashIsTheBuiltSource)
{
    // the same construction as src/spice/CMakeLists.txt over the sources as they stand now
    std::string text;
    for (const std::string source : {"measure.hpp", "measure.cpp", "reference.hpp", "reference.cpp"})
        text += source + " " + spice::sha256_hex(spice::file_bytes(cases().parent_path().parent_path() / "src" / "spice"
                                                                   / source))
                + "\n";
    EXPECT_EQ(spice::measurement_source_hash(), spice::sha256_hex(text));
}
